# Behavioural model

The behavioural model of one transconductor is `model/pudrix_gm.va`, compiled by `make model` with OpenVAF. This page holds the runs made with it outside CI, each written by the script that ran it. Rerun the targets rather than editing the page.

## THD against amplitude

The model filter is the filter's own top level with each of its six transconductors replaced by the behavioural model, and with the capacitor, buffer, bias and pin blocks from their schematics. At each corner the model was fitted to one extracted pudrix_gm on the bias block at code 4, as the model bench fits it, and its only nonlinearity is the cubic term of that fit. A differential tone of 4 MHz, a fifth of the cutoff, drove the filter in the 20 MHz range at code 4 at every corner, not at the corner's trimmed code. THD is the root sum square of harmonics 2 to 5 of the differential output against its fundamental, fitted over the last 4 periods. The transistor row is the same tone at 400 mVpp on the filter with the extracted pudrix_gm in all six positions.

The section was written by `python3 -m pudrix.model_runs thd --jobs 2`, with one signoff command for each corner.

| Run | Wall time | Source | Command |
|---|---|---|---|
| tt | 3.7 min | eb85c88 with uncommitted changes in pudrix (f426c07) | `signoff sim pudrix/model.toml model_thd --corner tt --samples 0 -j 1 --out build/signoff/model_runs.thd_tt` |
| slow_cold | 3.4 min | eb85c88 with uncommitted changes in pudrix (f426c07) | `signoff sim pudrix/model.toml model_thd --corner slow_cold --samples 0 -j 1 --out build/signoff/model_runs.thd_slow_cold` |
| fast_hot | 3.7 min | eb85c88 with uncommitted changes in pudrix (f426c07) | `signoff sim pudrix/model.toml model_thd --corner fast_hot --samples 0 -j 1 --out build/signoff/model_runs.thd_fast_hot` |

The runs tt, slow_cold, fast_hot simulated the schematic of pudrix_bias, pudrix_buffer, pudrix_caps, pudrix_pins. Every figure below comes from the model except the transistor row.

| Differential amplitude | Filter | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| 50 mVpp | model | -100.9 dBc | -102.9 dBc | -99.0 dBc |
| 100 mVpp | model | -88.8 dBc | -90.9 dBc | -86.9 dBc |
| 200 mVpp | model | -76.7 dBc | -78.8 dBc | -74.9 dBc |
| 400 mVpp | model | -65.0 dBc | -67.1 dBc | -63.2 dBc |
| 600 mVpp | model | -57.6 dBc | -59.8 dBc | -55.8 dBc |
| 800 mVpp | model | -52.5 dBc | -54.7 dBc | -50.6 dBc |
| 400 mVpp | transistors | -63.5 dBc | -65.6 dBc | -61.2 dBc |

## Supply ripple

The model filter is that of the section above with each of its six transconductors on a model card of its own. It ran at tt over 6 mismatch samples, seeds 1 to 6, in which signoff drew the kit's mismatch in every deck. In each sample six extracted pudrix_gm were characterised in one deck on one bias block, each with its own outputs held, and the filter's cells XGIN, XG21, XG12, XG32, XG23, XGT3 took their cards in that order. The capacitor, buffer, bias and pin blocks of the model filter are their schematics, with the sample's mismatch. A model cell's only path from VDD to its differential output is its supply term, the differential output current per volt of VDD at the lowest frequency of the characterisation sweep.

VDD carries a buck converter's ripple drawn by NumPy's default_rng with the seed 20, a fundamental of 920.114 kHz and its harmonics up to 39.56 MHz, 43 tones in all, of 50 mV/k at harmonic k and with random phases. The transient ran 3 periods of the fundamental, and each harmonic's rejection, its supply ripple over its differential output ripple, was fitted over the last 2. The same harmonics also ran as an AC analysis, and the 2 MHz rows are an AC point as the psrr bench runs it. The transistor rows are the psrr bench's deck run in the same sample with the extracted pudrix_gm in all six positions. Its mismatch draws differ from those of the characterisation deck, since each netlist draws for its own devices, so the model and transistor rows are two different parts under the same seed. The worst column is the least rejection over the samples as signoff summarised them.

The section was written by `python3 -m pudrix.model_runs ripple --jobs 2`, in one signoff command.

| Run | Wall time | Source | Command |
|---|---|---|---|
| ripple | 7.9 min | eb85c88 with uncommitted changes in pudrix (f426c07) | `signoff sim pudrix/model.toml model_ripple --corner tt --samples 6 -j 2 --out build/signoff/model_runs.ripple` |

The run ripple simulated the schematic of pudrix_bias, pudrix_buffer, pudrix_caps, pudrix_pins. Every figure below comes from the model except the transistor rows.

| Rejection | Range | Sample 1 | Sample 2 | Sample 3 | Sample 4 | Sample 5 | Sample 6 | Worst of the samples |
|---|---|---|---|---|---|---|---|---|
| Worst harmonic, model, transient | 20 MHz | 54.3 dB at 39.56 MHz | 62.6 dB at 24.84 MHz | 58.2 dB at 39.56 MHz | 65.6 dB at 23.92 MHz | 59.3 dB at 39.56 MHz | 53.3 dB at 39.56 MHz | 53.3 dB |
| Worst harmonic, model, transient | 10 MHz | 53.3 dB at 39.56 MHz | 64.7 dB at 11.96 MHz | 57.7 dB at 39.56 MHz | 66.1 dB at 18.40 MHz | 61.7 dB at 19.32 MHz | 53.1 dB at 39.56 MHz | 53.1 dB |
| Worst harmonic, model, AC | 20 MHz | 52.7 dB | 60.9 dB | 56.9 dB | 65.1 dB | 58.2 dB | 53.0 dB | 52.7 dB |
| Worst harmonic, model, AC | 10 MHz | 51.9 dB | 62.1 dB | 56.5 dB | 66.6 dB | 58.8 dB | 51.9 dB | 51.9 dB |
| 2 MHz, model, AC | 20 MHz | 64.6 dB | 73.7 dB | 67.9 dB | 72.5 dB | 66.8 dB | 65.9 dB | 64.6 dB |
| 2 MHz, model, AC | 10 MHz | 64.2 dB | 72.2 dB | 68.4 dB | 72.7 dB | 68.1 dB | 66.9 dB | 64.2 dB |
| 2 MHz, model with the cells' supply term at zero, AC | 20 MHz | 65.4 dB | 82.1 dB | 70.4 dB | 90.5 dB | 74.5 dB | 66.1 dB | 65.4 dB |
| 2 MHz, model with the cells' supply term at zero, AC | 10 MHz | 65.0 dB | 84.2 dB | 69.7 dB | 90.8 dB | 75.3 dB | 66.5 dB | 65.0 dB |
| 2 MHz, transistors, AC | 20 MHz | 65.2 dB | 60.9 dB | 57.1 dB | 57.6 dB | 54.1 dB | 62.2 dB | 54.1 dB |
| 2 MHz, transistors, AC | 10 MHz | 67.9 dB | 64.0 dB | 55.5 dB | 58.7 dB | 53.6 dB | 62.1 dB | 53.6 dB |

The supply term of each model cell is below.

| Cell | Sample 1 | Sample 2 | Sample 3 | Sample 4 | Sample 5 | Sample 6 |
|---|---|---|---|---|---|---|
| XGIN | 81.7 nS | 40.5 nS | -62.3 nS | -10.5 nS | -72.5 nS | 77.2 nS |
| XG21 | 49.3 nS | 28.3 nS | -45.9 nS | -43.4 nS | 73.7 nS | 3.9 nS |
| XG12 | -5.3 nS | -95.4 nS | 52.4 nS | -68.8 nS | -12.5 nS | -35.7 nS |
| XG32 | 73.1 nS | -31.0 nS | -20.6 nS | -65.6 nS | 38.0 nS | 19.6 nS |
| XG23 | -21.2 nS | -8.5 nS | 15.7 nS | 87.7 nS | -92.1 nS | 3.4 nS |
| XGT3 | -43.8 nS | -17.3 nS | -6.9 nS | 36.0 nS | -47.5 nS | -28.7 nS |

The AC sweep of the model filter's rejection from 100 kHz to 100 MHz in both ranges, each harmonic of the transient and the transistor points are in `build/model/ripple.csv` for the plots.

## Trim hold

The trim search chose the code of each process corner at 3.3 V and 27 C. The code was then held there and at each of 3.0 and 3.6 V with each of -40 and 125 C. Each process corner takes the HBT, rppd and MIM models of the table below with its MOS models, because the cutoff follows the MIM corner and the MOS corner alone hardly moves it. Cutoff and group delay deviation are measured as in the trim bench, the deviation from 1 Hz to half the cutoff. The figures come from transistors, not from the behavioural model.

| Process corner | MOS | HBT | rppd | MIM |
|---|---|---|---|---|
| tt | tt | typical | typical | typical |
| ss | ss | wcs | wcs | wcs |
| ff | ff | bcs | bcs | bcs |
| sf | sf | typical | wcs | bcs |
| fs | fs | typical | bcs | wcs |

`make trim-hold JOBS=3` wrote this section with `python3 -m pudrix.trimhold record --jobs 3`. It ran `signoff sim pudrix/trimhold.toml trim_hold --corner trim_X --samples 0 -j 1 --out build/signoff/trimhold.X` for each process X, 3 at once, in 16.6 min of wall time. The runs trim_tt, trim_ss, trim_ff, trim_sf, trim_fs simulated the schematic of pudrix_bias, pudrix_buffer, pudrix_caps, pudrix_pins, with the extracted pudrix_gm. The source of a run is the commit that it started from, with the folders that differed from it and a digest of those changes.

| Process | Wall time | Source |
|---|---|---|
| tt | 6.9 min | eb85c88 with uncommitted changes in pudrix (f426c07), and eb85c88 with uncommitted changes in pudrix (117bc78) at its end |
| ss | 7.7 min | eb85c88 with uncommitted changes in pudrix (f426c07), and eb85c88 with uncommitted changes in pudrix (117bc78) at its end |
| ff | 6.9 min | eb85c88 with uncommitted changes in pudrix (f426c07), and eb85c88 with uncommitted changes in pudrix (117bc78) at its end |
| sf | 8.5 min | eb85c88 with uncommitted changes in pudrix (117bc78), and 175fa52 at its end |
| fs | 9.8 min | eb85c88 with uncommitted changes in pudrix (117bc78), and 175fa52 at its end |

The Pudrix specification bounds the trimmed cutoff at 19.0 to 21.0 MHz in the 20 MHz range and 9.5 to 10.5 MHz in the 10 MHz range, and the group delay deviation at 3 % in both ranges (rows f3db_20, group_delay_20, f3db_10, group_delay_10). The last two columns say whether a corner held them at every supply and temperature. The worst cutoff error is taken against 20 or 10 MHz.

| Process | Code | Range | Lowest cutoff | Highest cutoff | Worst cutoff error | Largest group delay deviation | Cutoff limits | Group delay limit |
|---|---|---|---|---|---|---|---|---|
| tt | 4 | 20 MHz | 19.74 MHz at 3.0 V, -40 C | 20.31 MHz at 3.0 V, 125 C | +1.5 % | 0.76 % at 3.6 V, 125 C | held | held |
| tt | 4 | 10 MHz | 9.94 MHz at 3.0 V, -40 C | 10.03 MHz at 3.6 V, 125 C | -0.6 % | 0.90 % at 3.6 V, 125 C | held | held |
| ss | 6 | 20 MHz | 19.48 MHz at 3.0 V, -40 C | 20.00 MHz at 3.0 V, 125 C | -2.6 % | 1.08 % at 3.6 V, 125 C | held | held |
| ss | 6 | 10 MHz | 9.76 MHz at 3.0 V, -40 C | 9.80 MHz at 3.6 V, 125 C | -2.4 % | 1.09 % at 3.6 V, 125 C | held | held |
| ff | 1 | 20 MHz | 19.38 MHz at 3.0 V, -40 C | 19.95 MHz at 3.6 V, 125 C | -3.1 % | 0.58 % at 3.6 V, 125 C | held | held |
| ff | 1 | 10 MHz | 9.81 MHz at 3.0 V, -40 C | 9.93 MHz at 3.6 V, 125 C | -1.9 % | 0.85 % at 3.6 V, 125 C | held | held |
| sf | 1 | 20 MHz | 19.45 MHz at 3.0 V, -40 C | 20.12 MHz at 3.6 V, 125 C | -2.8 % | 0.63 % at 3.6 V, 125 C | held | held |
| sf | 1 | 10 MHz | 9.84 MHz at 3.0 V, -40 C | 9.99 MHz at 3.6 V, 125 C | -1.6 % | 0.95 % at 3.6 V, 125 C | held | held |
| fs | 7 | 20 MHz | 20.21 MHz at 3.0 V, -40 C | 20.67 MHz at 3.0 V, 125 C | +3.4 % | 0.91 % at 3.6 V, 125 C | held | held |
| fs | 7 | 10 MHz | 10.14 MHz at 3.0 V, -40 C | 10.16 MHz at 3.3 V, 27 C | +1.6 % | 0.90 % at 3.6 V, 125 C | held | held |
