# Behavioural model

The behavioural model of one transconductor is `model/pudrix_gm.va`, compiled by `make model` with OpenVAF. This page holds the runs made with it outside CI, each written by the script that ran it. Rerun the targets rather than editing the page.

## THD against amplitude

The model filter is the filter's own top level with each of its six transconductors replaced by the behavioural model, and with the capacitor, buffer, bias and pin blocks from their schematics. At each corner the model was fitted to one extracted pudrix_gm on the bias block at code 4, as the model bench fits it, and its only nonlinearity is the third-order term of that fit, taken as x / sqrt(1 + 2 |a3| x^2), which has that term and saturates instead of turning back at large inputs. A differential tone of 4 MHz, a fifth of the cutoff, drove the filter in the 20 MHz range at code 4 at every corner, not at the corner's trimmed code. THD is the root sum square of harmonics 2 to 5 of the differential output against its fundamental, fitted over the last 4 periods. The transistor row is the same tone at 400 mVpp on the filter with the extracted pudrix_gm in all six positions.

The section was written by `python3 -m pudrix.model_runs thd --jobs 3`, with one signoff command for each corner.

| Run | Wall time | Source | Command |
|---|---|---|---|
| tt | 2.9 min | 13846c0 | `signoff sim pudrix/model.toml model_thd --corner tt --samples 0 -j 1 --out build/signoff/model_runs.thd_tt` |
| slow_cold | 2.7 min | 13846c0 | `signoff sim pudrix/model.toml model_thd --corner slow_cold --samples 0 -j 1 --out build/signoff/model_runs.thd_slow_cold` |
| fast_hot | 3.2 min | 13846c0 | `signoff sim pudrix/model.toml model_thd --corner fast_hot --samples 0 -j 1 --out build/signoff/model_runs.thd_fast_hot` |

The runs tt, slow_cold, fast_hot simulated the schematic of pudrix_bias, pudrix_buffer, pudrix_caps, pudrix_pins. Every figure below comes from the model except the transistor row.

| Differential amplitude | Filter | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| 50 mVpp | model | -100.9 dBc | -102.9 dBc | -99.0 dBc |
| 100 mVpp | model | -88.8 dBc | -90.9 dBc | -86.9 dBc |
| 200 mVpp | model | -76.7 dBc | -78.8 dBc | -74.9 dBc |
| 400 mVpp | model | -65.1 dBc | -67.1 dBc | -63.1 dBc |
| 600 mVpp | model | -57.7 dBc | -59.8 dBc | -55.9 dBc |
| 800 mVpp | model | -52.7 dBc | -54.8 dBc | -50.8 dBc |
| 400 mVpp | transistors | -63.5 dBc | -65.6 dBc | -61.2 dBc |

## Supply ripple

The model filter and the transistor filter are compared on the same part. In each sample three decks share one netlist, the psrr bench's deck with the filter's transconductors moved after its other blocks. The first is the transistor filter. In the second the six transconductors are opened, each with its inputs on ideal sources around VCM, its outputs held at VCM and its BIAS2 pin behind a current probe, and the ladder's nodes are held at VCM. The third is the model filter, in which the six transconductors are behavioural models and the capacitor, buffer, bias and pin blocks are their schematics. The kit draws mismatch in the order of the expanded netlist, so the other blocks draw the same values in all three decks and the transconductors the same values in the first two. The bench stops if the buffer's first follower has a different drawn emitter area in any deck of a sample.

Each transconductor (XGIN, XG21, XG12, XG32, XG23, XGT3, in that order) is characterised at code 4 with the sweeps of the model bench and more. The model takes from them the output offset current, the differential supply coupling, the gain's modulation by the supply (from supply sweeps with the inputs 20 mV apart either way), the differential output current from the input and output common modes, the common-mode supply current, and the supply current into the BIAS2 gates. Each of these is fitted from 100 kHz to 50 MHz as a ratio of polynomials of order 4. The common-mode admittance (fitted up to 20 MHz) and the BIAS2 gate load are first-order passive fits. The fit error columns give the largest error of any fit of each kind in the sample, relative to the response floored at 1 % of its largest value in the band.

VDD carries a buck converter's ripple drawn by NumPy's default_rng with the seed 20, a fundamental of 920.114 kHz and its harmonics up to 39.56 MHz, 43 tones in all, of 50 mV/k at harmonic k and with random phases. The transient ran 3 periods of the fundamental, and each harmonic's rejection, its supply ripple over its differential output ripple, was fitted over the last 2. The same harmonics also ran as an AC analysis. The AC analyses run in a deck of their own with VDD at its DC value and an AC drive of 50 mV, as in the psrr bench, and the 2 MHz figures are such AC points. The worst row is the least rejection over the samples.

The section was written by `python3 -m pudrix.model_runs ripple --jobs 3`, in one signoff command over seeds 1 to 20.

| Run | Wall time | Source | Command |
|---|---|---|---|
| ripple | 26.0 min | 13846c0 | `signoff sim pudrix/model.toml model_ripple --corner tt --samples 20 -j 3 --out build/signoff/model_runs.ripple` |

The run ripple simulated the schematic of pudrix_bias, pudrix_buffer, pudrix_caps, pudrix_pins. The extracted pudrix_gm is in every transistor filter and was characterised for every model.

### Model against transistors

| Sample | Transistors, 20 MHz range | Model, 20 MHz range | Model minus transistors | Transistors, 10 MHz range | Model, 10 MHz range | Model minus transistors | Output offset, transistors | Output offset, model | Largest error of a fourth-order fit | Largest error of a first-order fit |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 67.5 dB | 67.7 dB | +0.2 dB | 71.9 dB | 70.5 dB | -1.4 dB | 4.89 mV | 4.94 mV | 26.4 % | 24.9 % |
| 2 | 71.9 dB | 73.1 dB | +1.1 dB | 68.6 dB | 75.0 dB | +6.5 dB | 6.79 mV | 6.75 mV | 19.1 % | 25.0 % |
| 3 | 53.9 dB | 54.0 dB | +0.1 dB | 52.5 dB | 53.9 dB | +1.4 dB | -30.17 mV | -30.13 mV | 9.1 % | 24.9 % |
| 4 | 59.9 dB | 60.7 dB | +0.8 dB | 59.3 dB | 58.3 dB | -1.0 dB | 15.88 mV | 15.82 mV | 10.7 % | 25.0 % |
| 5 | 71.1 dB | 72.5 dB | +1.4 dB | 68.9 dB | 68.6 dB | -0.3 dB | 4.04 mV | 3.98 mV | 36.2 % | 24.9 % |
| 6 | 50.5 dB | 50.2 dB | -0.3 dB | 49.9 dB | 50.0 dB | +0.1 dB | 44.91 mV | 44.87 mV | 9.9 % | 25.0 % |
| 7 | 49.8 dB | 49.4 dB | -0.4 dB | 49.3 dB | 50.2 dB | +0.9 dB | 43.77 mV | 43.74 mV | 48.4 % | 24.9 % |
| 8 | 82.6 dB | 69.0 dB | -13.6 dB | 71.7 dB | 66.0 dB | -5.7 dB | -1.14 mV | -1.13 mV | 9.7 % | 25.1 % |
| 9 | 55.9 dB | 55.7 dB | -0.1 dB | 54.1 dB | 53.1 dB | -1.0 dB | 24.95 mV | 24.93 mV | 37.3 % | 25.0 % |
| 10 | 51.6 dB | 50.8 dB | -0.8 dB | 50.7 dB | 51.4 dB | +0.8 dB | 37.78 mV | 37.75 mV | 6.8 % | 24.9 % |
| 11 | 66.5 dB | 67.1 dB | +0.5 dB | 63.5 dB | 65.4 dB | +2.0 dB | 7.63 mV | 7.59 mV | 35.4 % | 24.9 % |
| 12 | 62.7 dB | 63.0 dB | +0.3 dB | 62.1 dB | 64.3 dB | +2.3 dB | -14.17 mV | -14.13 mV | 8.3 % | 24.9 % |
| 13 | 73.0 dB | 73.9 dB | +0.9 dB | 72.2 dB | 75.0 dB | +2.8 dB | 6.08 mV | 6.10 mV | 14.3 % | 25.1 % |
| 14 | 63.2 dB | 63.3 dB | +0.1 dB | 61.7 dB | 64.3 dB | +2.6 dB | 17.71 mV | 17.66 mV | 10.4 % | 25.1 % |
| 15 | 56.0 dB | 55.6 dB | -0.4 dB | 54.8 dB | 55.5 dB | +0.7 dB | -22.77 mV | -22.71 mV | 58.7 % | 24.9 % |
| 16 | 49.1 dB | 48.6 dB | -0.5 dB | 48.0 dB | 49.3 dB | +1.2 dB | 61.43 mV | 61.41 mV | 7.4 % | 24.9 % |
| 17 | 51.5 dB | 51.5 dB | -0.0 dB | 50.0 dB | 51.2 dB | +1.3 dB | -37.44 mV | -37.36 mV | 19.9 % | 24.7 % |
| 18 | 61.3 dB | 62.0 dB | +0.6 dB | 59.1 dB | 59.7 dB | +0.6 dB | -14.35 mV | -14.34 mV | 78.3 % | 24.9 % |
| 19 | 49.2 dB | 48.8 dB | -0.4 dB | 48.7 dB | 49.0 dB | +0.3 dB | 45.92 mV | 45.90 mV | 21.1 % | 25.1 % |
| 20 | 58.1 dB | 58.1 dB | +0.0 dB | 59.4 dB | 58.1 dB | -1.3 dB | 14.11 mV | 14.07 mV | 9.2 % | 25.1 % |
| Worst | 49.1 dB | 48.6 dB |  | 48.0 dB | 49.0 dB |  |  |  |  |  |

In the 20 MHz range the model is within 3 dB of the transistors in 19 of 20 samples, and furthest from them in sample 8 (-13.6 dB).
In the 10 MHz range the model is within 3 dB of the transistors in 18 of 20 samples, and furthest from them in sample 2 (+6.5 dB).
Beyond 3 dB are sample 2 in the 10 MHz range (68.6 dB on transistors), sample 8 in the 20 MHz range (82.6 dB on transistors), sample 8 in the 10 MHz range (71.7 dB on transistors). Where the cells' couplings nearly cancel, the model's remaining error decides. Its largest known part is the BIAS1 ripple, which differs between the filter and the characterisation deck because the drains of the IE1 sinks follow the input common mode, held at VCM in that deck (Design failures, BIAS1 ripple that follows the cells' input common mode).
The output offsets of model and transistors differ by 0.08 mV at most (sample 17), so the model carries the part's DC imbalance.
The gain modulation at 2 MHz lies between 7.42 and 7.50 % per volt of supply in all 120 cells, since it comes from the bias lines that the cells share.

### Where the ripple comes from

These runs are in the 20 MHz range except the psrr bench's own deck. BIAS1 is held by an ideal 1 uF capacitor, and the ladder's common mode is tied to VCM by 5 mS from each node, driven by its pair's common mode so that the differential signal is left alone. Both holds belong to the diagnosis and not to the design. The psrr bench's own deck puts the transconductors first, so under the same seed it draws another part, the part that the psrr bench in CI samples.

| Sample | psrr bench's deck, 20 MHz range | psrr bench's deck, 10 MHz range | Transistors, BIAS1 held | Transistors, ladder common mode at VCM | Model without gain modulation | Model without the cells' supply terms |
|---|---|---|---|---|---|---|
| 1 | 65.2 dB | 67.9 dB | 63.4 dB | 81.6 dB | 59.5 dB | 65.5 dB |
| 2 | 60.9 dB | 64.0 dB | 71.9 dB | 72.0 dB | 61.0 dB | 78.2 dB |
| 3 | 57.1 dB | 55.5 dB | 57.7 dB | 55.2 dB | 50.2 dB | 71.8 dB |
| 4 | 57.6 dB | 58.7 dB | 57.9 dB | 67.8 dB | 54.0 dB | 86.9 dB |
| 5 | 54.1 dB | 53.6 dB | 67.6 dB | 88.6 dB | 61.7 dB | 87.1 dB |
| 6 | 62.2 dB | 62.1 dB | 60.6 dB | 50.3 dB | 46.3 dB | 67.2 dB |
| 7 | 60.6 dB | 57.9 dB | 57.3 dB | 51.5 dB | 43.9 dB | 70.3 dB |
| 8 | 52.1 dB | 50.9 dB | 78.5 dB | 84.0 dB | 68.1 dB | 94.5 dB |
| 9 | 64.5 dB | 64.5 dB | 57.6 dB | 55.0 dB | 53.9 dB | 60.8 dB |
| 10 | 51.6 dB | 51.0 dB | 57.6 dB | 53.2 dB | 45.8 dB | 76.5 dB |
| 11 | 65.7 dB | 74.4 dB | 74.6 dB | 65.5 dB | 59.3 dB | 75.9 dB |
| 12 | 48.8 dB | 46.9 dB | 69.4 dB | 63.5 dB | 55.4 dB | 72.4 dB |
| 13 | 56.1 dB | 54.7 dB | 67.5 dB | 68.3 dB | 66.7 dB | 69.0 dB |
| 14 | 47.9 dB | 46.7 dB | 70.7 dB | 61.7 dB | 55.6 dB | 75.8 dB |
| 15 | 55.3 dB | 54.8 dB | 63.1 dB | 57.2 dB | 51.2 dB | 85.8 dB |
| 16 | 56.2 dB | 58.8 dB | 55.3 dB | 50.1 dB | 42.8 dB | 84.4 dB |
| 17 | 54.1 dB | 54.5 dB | 56.7 dB | 52.8 dB | 46.5 dB | 78.5 dB |
| 18 | 65.3 dB | 63.1 dB | 67.1 dB | 63.4 dB | 56.8 dB | 76.0 dB |
| 19 | 66.2 dB | 67.4 dB | 59.6 dB | 50.1 dB | 44.4 dB | 75.6 dB |
| 20 | 69.1 dB | 70.1 dB | 71.3 dB | 58.1 dB | 53.6 dB | 87.1 dB |
| Worst | 47.9 dB | 46.7 dB | 55.3 dB | 50.1 dB | 42.8 dB | 60.8 dB |

Tying the ladder's common mode to VCM in the transistor filter moves the rejection at 2 MHz by -4.8 to +17.5 dB.
Holding BIAS1 in the transistor filter moves the rejection at 2 MHz by -5.5 to +13.3 dB.
Removing the gain modulation from the model moves the rejection at 2 MHz by -12.1 to -0.8 dB.
Removing all of the cells' supply terms from the model moves the rejection at 2 MHz by -4.9 to +35.8 dB.

### Buck ripple spectrum on the model

| Sample | Worst harmonic, transient, 20 MHz range | Worst harmonic, transient, 10 MHz range | Worst harmonic, AC, 20 MHz range | Worst harmonic, AC, 10 MHz range |
|---|---|---|---|---|
| 1 | 47.4 dB at 19.32 MHz | 47.6 dB at 10.12 MHz | 50.1 dB | 50.8 dB |
| 2 | 48.1 dB at 30.36 MHz | 47.1 dB at 17.48 MHz | 48.4 dB | 47.8 dB |
| 3 | 44.0 dB at 13.80 MHz | 43.7 dB at 10.12 MHz | 43.5 dB | 44.4 dB |
| 4 | 40.1 dB at 22.08 MHz | 40.6 dB at 13.80 MHz | 40.1 dB | 40.5 dB |
| 5 | 43.9 dB at 39.56 MHz | 44.5 dB at 17.48 MHz | 43.7 dB | 44.7 dB |
| 6 | 40.1 dB at 16.56 MHz | 40.6 dB at 10.12 MHz | 38.5 dB | 39.1 dB |
| 7 | 41.3 dB at 38.64 MHz | 41.7 dB at 20.24 MHz | 41.7 dB | 42.6 dB |
| 8 | 46.3 dB at 35.88 MHz | 46.7 dB at 14.72 MHz | 46.5 dB | 47.2 dB |
| 9 | 41.3 dB at 20.24 MHz | 42.3 dB at 11.96 MHz | 39.0 dB | 39.2 dB |
| 10 | 41.4 dB at 11.96 MHz | 42.6 dB at 10.12 MHz | 41.4 dB | 42.5 dB |
| 11 | 43.5 dB at 29.44 MHz | 42.8 dB at 17.48 MHz | 43.7 dB | 43.3 dB |
| 12 | 47.1 dB at 17.48 MHz | 48.1 dB at 11.04 MHz | 47.6 dB | 48.4 dB |
| 13 | 50.9 dB at 17.48 MHz | 48.9 dB at 11.96 MHz | 54.5 dB | 50.3 dB |
| 14 | 44.7 dB at 25.76 MHz | 45.8 dB at 14.72 MHz | 44.4 dB | 45.3 dB |
| 15 | 49.2 dB at 8.28 MHz | 51.9 dB at 4.60 MHz | 48.8 dB | 51.8 dB |
| 16 | 42.3 dB at 8.28 MHz | 45.0 dB at 23.92 MHz | 42.1 dB | 44.9 dB |
| 17 | 43.3 dB at 10.12 MHz | 46.0 dB at 6.44 MHz | 43.2 dB | 45.7 dB |
| 18 | 44.9 dB at 25.76 MHz | 45.5 dB at 13.80 MHz | 44.7 dB | 45.4 dB |
| 19 | 43.0 dB at 7.36 MHz | 41.7 dB at 20.24 MHz | 42.5 dB | 41.3 dB |
| 20 | 44.1 dB at 22.08 MHz | 44.2 dB at 11.96 MHz | 44.0 dB | 44.0 dB |
| Worst | 40.1 dB | 40.6 dB | 38.5 dB | 39.1 dB |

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
