# Behavioural model

The behavioural model of one transconductor is `model/pudrix_gm.va`, compiled by `make model` with OpenVAF. This page holds the runs made with it outside CI, each written by the script that ran it. Rerun the targets rather than editing the page.

## THD against amplitude

The model filter is the filter's own top level with each of its six transconductors replaced by the behavioural model, and with the capacitor, buffer, bias and pin blocks from their schematics. At each corner the model was fitted to one extracted pudrix_gm on the bias block at code 4, as the model bench fits it, and its only nonlinearity is the third-order term of that fit, taken as x / sqrt(1 + 2 |a3| x^2), which has that term and saturates instead of turning back at large inputs. A differential tone of 4 MHz, a fifth of the cutoff, drove the filter in the 20 MHz range at code 4 at every corner, not at the corner's trimmed code. THD is the root sum square of harmonics 2 to 5 of the differential output against its fundamental, fitted over the last 4 periods. The transistor row is the same tone at 400 mVpp on the filter with the extracted pudrix_gm in all six positions.

The section was written by `python3 -m pudrix.model_runs thd --jobs 3`, with one signoff command for each corner.

| Run | Wall time | Source | Command |
|---|---|---|---|
| tt | 4.8 min | ff00674 | `signoff sim pudrix/model.toml model_thd --corner tt --samples 0 -j 1 --out build/signoff/model_runs.thd_tt` |
| slow_cold | 4.9 min | ff00674 | `signoff sim pudrix/model.toml model_thd --corner slow_cold --samples 0 -j 1 --out build/signoff/model_runs.thd_slow_cold` |
| fast_hot | 5.4 min | ff00674 | `signoff sim pudrix/model.toml model_thd --corner fast_hot --samples 0 -j 1 --out build/signoff/model_runs.thd_fast_hot` |

The runs tt, slow_cold, fast_hot simulated the schematic of pudrix_bias, pudrix_buffer, pudrix_caps, pudrix_pins. Every figure below comes from the model except the transistor row.

| Differential amplitude | Filter | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| 50 mVpp | model | -100.8 dBc | -103.0 dBc | -99.0 dBc |
| 100 mVpp | model | -88.8 dBc | -90.9 dBc | -87.0 dBc |
| 200 mVpp | model | -76.8 dBc | -78.9 dBc | -75.0 dBc |
| 400 mVpp | model | -65.1 dBc | -67.1 dBc | -63.1 dBc |
| 600 mVpp | model | -57.8 dBc | -59.9 dBc | -55.9 dBc |
| 800 mVpp | model | -52.7 dBc | -54.8 dBc | -50.9 dBc |
| 400 mVpp | transistors | -63.5 dBc | -65.6 dBc | -61.4 dBc |

## Supply ripple

The model filter and the transistor filter are compared on the same part. In each sample three decks share one netlist, the psrr bench's deck with the filter's transconductors moved after its other blocks. The first is the transistor filter. In the second the six transconductors are opened, each with its inputs on ideal sources around VCM, its outputs held at VCM and its BIAS2 pin behind a current probe, and the ladder's nodes are held at VCM. The third is the model filter, in which the six transconductors are behavioural models and the capacitor, buffer, bias and pin blocks are their schematics. The kit draws mismatch in the order of the expanded netlist, so the other blocks draw the same values in all three decks and the transconductors the same values in the first two. The bench stops if the buffer's first follower has a different drawn emitter area in any deck of a sample.

Each transconductor (XGIN, XG21, XG12, XG32, XG23, XGT3, in that order) is characterised at code 4 with the sweeps of the model bench and more. The model takes from them the output offset current, the differential supply coupling, the gain's modulation by the supply (from supply sweeps with the inputs 20 mV apart either way), the differential output current from the input and output common modes, the common-mode supply current, and the supply current into the BIAS2 gates. Each of these is fitted from 100 kHz to 50 MHz as a ratio of polynomials of order 4. The common-mode admittance (fitted up to 20 MHz) and the BIAS2 gate load are first-order passive fits. The fit error columns give the largest error of any fit of each kind in the sample, relative to the response floored at 1 % of its largest value in the band.

VDD carries a buck converter's ripple drawn by NumPy's default_rng with the seed 20, a fundamental of 920.114 kHz and its harmonics up to 39.56 MHz, 43 tones in all, of 50 mV/k at harmonic k and with random phases. The transient ran 3 periods of the fundamental, and each harmonic's rejection, its supply ripple over its differential output ripple, was fitted over the last 2. The same harmonics also ran as an AC analysis. The AC analyses run in a deck of their own with VDD at its DC value and an AC drive of 50 mV, as in the psrr bench, and the 2 MHz figures are such AC points. The worst row is the least rejection over the samples.

The section was written by `python3 -m pudrix.model_runs ripple --jobs 3`, in one signoff command over seeds 1 to 20.

| Run | Wall time | Source | Command |
|---|---|---|---|
| ripple | 31.8 min | ff00674 | `signoff sim pudrix/model.toml model_ripple --corner tt --samples 20 -j 3 --out build/signoff/model_runs.ripple` |

The run ripple simulated the schematic of pudrix_bias, pudrix_buffer, pudrix_caps, pudrix_pins. The extracted pudrix_gm is in every transistor filter and was characterised for every model.

### Model against transistors

| Sample | Transistors, 20 MHz range | Model, 20 MHz range | Model minus transistors | Transistors, 10 MHz range | Model, 10 MHz range | Model minus transistors | Output offset, transistors | Output offset, model | Largest error of a fourth-order fit | Largest error of a first-order fit |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 61.2 dB | 64.8 dB | +3.6 dB | 60.6 dB | 63.3 dB | +2.7 dB | -4.17 mV | -4.09 mV | 16.8 % | 24.5 % |
| 2 | 70.7 dB | 70.6 dB | -0.1 dB | 68.5 dB | 68.3 dB | -0.2 dB | -2.73 mV | -2.73 mV | 23.0 % | 24.6 % |
| 3 | 52.9 dB | 56.4 dB | +3.5 dB | 52.5 dB | 56.3 dB | +3.9 dB | 22.83 mV | 22.71 mV | 9.3 % | 24.6 % |
| 4 | 54.9 dB | 55.4 dB | +0.5 dB | 55.2 dB | 55.8 dB | +0.5 dB | -22.23 mV | -22.15 mV | 10.9 % | 24.6 % |
| 5 | 59.7 dB | 63.3 dB | +3.6 dB | 57.5 dB | 60.8 dB | +3.3 dB | -21.25 mV | -21.19 mV | 5.0 % | 24.6 % |
| 6 | 65.4 dB | 65.6 dB | +0.2 dB | 60.5 dB | 59.7 dB | -0.8 dB | 11.23 mV | 11.24 mV | 52.1 % | 24.7 % |
| 7 | 56.1 dB | 59.0 dB | +2.9 dB | 56.8 dB | 61.4 dB | +4.6 dB | 7.75 mV | 7.69 mV | 12.2 % | 24.5 % |
| 8 | 45.4 dB | 47.4 dB | +2.0 dB | 45.2 dB | 48.2 dB | +3.0 dB | -66.73 mV | -66.58 mV | 12.3 % | 24.4 % |
| 9 | 45.6 dB | 47.0 dB | +1.4 dB | 44.9 dB | 47.0 dB | +2.1 dB | 64.44 mV | 64.36 mV | 17.2 % | 24.6 % |
| 10 | 49.8 dB | 51.3 dB | +1.5 dB | 49.6 dB | 51.4 dB | +1.8 dB | -30.26 mV | -30.19 mV | 65.3 % | 24.5 % |
| 11 | 49.2 dB | 51.6 dB | +2.4 dB | 48.7 dB | 51.9 dB | +3.2 dB | -47.27 mV | -47.17 mV | 9.7 % | 24.6 % |
| 12 | 56.7 dB | 58.6 dB | +2.0 dB | 56.1 dB | 58.2 dB | +2.1 dB | 21.17 mV | 21.08 mV | 12.6 % | 24.6 % |
| 13 | 64.0 dB | 63.9 dB | -0.1 dB | 63.2 dB | 63.8 dB | +0.6 dB | 12.82 mV | 12.81 mV | 4.1 % | 24.5 % |
| 14 | 52.7 dB | 54.3 dB | +1.7 dB | 52.1 dB | 54.3 dB | +2.2 dB | 23.90 mV | 23.79 mV | 42.7 % | 24.6 % |
| 15 | 48.3 dB | 49.4 dB | +1.1 dB | 48.3 dB | 49.8 dB | +1.5 dB | 43.32 mV | 43.21 mV | 21.4 % | 24.6 % |
| 16 | 68.2 dB | 70.7 dB | +2.5 dB | 66.1 dB | 68.8 dB | +2.7 dB | 0.40 mV | 0.40 mV | 20.6 % | 24.4 % |
| 17 | 49.3 dB | 50.5 dB | +1.2 dB | 48.8 dB | 50.6 dB | +1.9 dB | 36.71 mV | 36.58 mV | 37.1 % | 24.6 % |
| 18 | 62.7 dB | 68.2 dB | +5.5 dB | 61.4 dB | 60.9 dB | -0.5 dB | 0.90 mV | 0.92 mV | 33.6 % | 24.5 % |
| 19 | 67.9 dB | 68.3 dB | +0.4 dB | 73.4 dB | 66.6 dB | -6.8 dB | 3.29 mV | 3.32 mV | 80.8 % | 24.6 % |
| 20 | 64.6 dB | 64.4 dB | -0.3 dB | 66.9 dB | 66.1 dB | -0.7 dB | -2.09 mV | -2.07 mV | 5.6 % | 24.7 % |
| Worst | 45.4 dB | 47.0 dB |  | 44.9 dB | 47.0 dB |  |  |  |  |  |

In the 20 MHz range the model is within 3 dB of the transistors in 16 of 20 samples, and furthest from them in sample 18 (+5.5 dB).
In the 10 MHz range the model is within 3 dB of the transistors in 14 of 20 samples, and furthest from them in sample 19 (-6.8 dB).
Beyond 3 dB are sample 1 in the 20 MHz range (61.2 dB on transistors), sample 3 in the 20 MHz range (52.9 dB on transistors), sample 3 in the 10 MHz range (52.5 dB on transistors), sample 5 in the 20 MHz range (59.7 dB on transistors), sample 5 in the 10 MHz range (57.5 dB on transistors), sample 7 in the 10 MHz range (56.8 dB on transistors), sample 8 in the 10 MHz range (45.2 dB on transistors), sample 11 in the 10 MHz range (48.7 dB on transistors), sample 18 in the 20 MHz range (62.7 dB on transistors), sample 19 in the 10 MHz range (73.4 dB on transistors). Where the cells' couplings nearly cancel, the model's remaining error decides. Its largest known part is the BIAS1 ripple, which differs between the filter and the characterisation deck because the drains of the IE1 sinks follow the input common mode, held at VCM in that deck (Design failures, BIAS1 ripple that follows the cells' input common mode).
The output offsets of model and transistors differ by 0.15 mV at most (sample 8), so the model carries the part's DC imbalance.
The gain modulation at 2 MHz lies between 11.17 and 11.28 % per volt of supply in all 120 cells, since it comes from the bias lines that the cells share.

### Where the ripple comes from

These runs are in the 20 MHz range except the psrr bench's own deck. BIAS1 is held by an ideal 1 uF capacitor, and the ladder's common mode is tied to VCM by 5 mS from each node, driven by its pair's common mode so that the differential signal is left alone. Both holds belong to the diagnosis and not to the design. The psrr bench's own deck puts the transconductors first, so under the same seed it draws another part, the part that the psrr bench in CI samples.

| Sample | psrr bench's deck, 20 MHz range | psrr bench's deck, 10 MHz range | Transistors, BIAS1 held | Transistors, ladder common mode at VCM | Model without gain modulation | Model without the cells' supply terms |
|---|---|---|---|---|---|---|
| 1 | 63.9 dB | 65.1 dB | 64.5 dB | 61.5 dB | 55.3 dB | 68.0 dB |
| 2 | 62.2 dB | 65.7 dB | 81.3 dB | 75.3 dB | 70.5 dB | 85.4 dB |
| 3 | 55.3 dB | 54.0 dB | 59.2 dB | 56.0 dB | 48.5 dB | 74.9 dB |
| 4 | 58.4 dB | 59.6 dB | 70.3 dB | 55.0 dB | 50.0 dB | 86.8 dB |
| 5 | 52.2 dB | 52.6 dB | 64.5 dB | 62.4 dB | 54.8 dB | 70.7 dB |
| 6 | 60.8 dB | 59.6 dB | 63.5 dB | 68.7 dB | 62.8 dB | 67.5 dB |
| 7 | 57.4 dB | 56.4 dB | 62.6 dB | 57.9 dB | 53.5 dB | 68.0 dB |
| 8 | 49.7 dB | 49.4 dB | 55.1 dB | 46.8 dB | 41.3 dB | 79.4 dB |
| 9 | 64.6 dB | 63.6 dB | 53.2 dB | 47.1 dB | 43.1 dB | 63.5 dB |
| 10 | 49.8 dB | 49.6 dB | 60.1 dB | 52.0 dB | 47.3 dB | 74.4 dB |
| 11 | 67.1 dB | 75.6 dB | 56.1 dB | 51.4 dB | 45.1 dB | 73.9 dB |
| 12 | 46.5 dB | 45.5 dB | 65.0 dB | 58.2 dB | 52.4 dB | 74.5 dB |
| 13 | 54.5 dB | 53.7 dB | 62.4 dB | 62.4 dB | 64.6 dB | 66.5 dB |
| 14 | 46.8 dB | 46.0 dB | 59.6 dB | 55.2 dB | 50.0 dB | 74.5 dB |
| 15 | 54.5 dB | 54.2 dB | 60.6 dB | 49.8 dB | 43.7 dB | 78.4 dB |
| 16 | 57.9 dB | 61.1 dB | 67.8 dB | 73.1 dB | 98.1 dB | 80.5 dB |
| 17 | 54.2 dB | 54.8 dB | 61.8 dB | 50.3 dB | 45.5 dB | 83.5 dB |
| 18 | 63.4 dB | 61.7 dB | 58.5 dB | 73.3 dB | 61.4 dB | 75.9 dB |
| 19 | 64.9 dB | 65.6 dB | 67.3 dB | 66.1 dB | 64.9 dB | 82.3 dB |
| 20 | 69.7 dB | 71.4 dB | 77.8 dB | 64.1 dB | 65.3 dB | 79.3 dB |
| Worst | 46.5 dB | 45.5 dB | 53.2 dB | 46.8 dB | 41.3 dB | 63.5 dB |

Tying the ladder's common mode to VCM in the transistor filter moves the rejection at 2 MHz by -1.7 to +10.6 dB.
Holding BIAS1 in the transistor filter moves the rejection at 2 MHz by -4.1 to +15.4 dB.
Removing the gain modulation from the model moves the rejection at 2 MHz by -9.5 to +27.4 dB.
Removing all of the cells' supply terms from the model moves the rejection at 2 MHz by +1.8 to +33.1 dB.

### Buck ripple spectrum on the model

| Sample | Worst harmonic, transient, 20 MHz range | Worst harmonic, transient, 10 MHz range | Worst harmonic, AC, 20 MHz range | Worst harmonic, AC, 10 MHz range |
|---|---|---|---|---|
| 1 | 45.6 dB at 13.80 MHz | 45.8 dB at 9.20 MHz | 50.3 dB | 51.2 dB |
| 2 | 50.6 dB at 39.56 MHz | 53.0 dB at 17.48 MHz | 50.9 dB | 52.5 dB |
| 3 | 48.7 dB at 7.36 MHz | 50.5 dB at 22.08 MHz | 48.7 dB | 50.0 dB |
| 4 | 44.9 dB at 13.80 MHz | 44.7 dB at 10.12 MHz | 44.6 dB | 44.5 dB |
| 5 | 48.3 dB at 16.56 MHz | 49.1 dB at 10.12 MHz | 46.8 dB | 47.1 dB |
| 6 | 41.8 dB at 19.32 MHz | 41.4 dB at 11.96 MHz | 40.3 dB | 39.4 dB |
| 7 | 47.6 dB at 11.96 MHz | 49.7 dB at 10.12 MHz | 46.2 dB | 46.5 dB |
| 8 | 39.9 dB at 7.36 MHz | 42.5 dB at 5.52 MHz | 39.6 dB | 42.2 dB |
| 9 | 39.8 dB at 8.28 MHz | 41.3 dB at 5.52 MHz | 38.5 dB | 40.2 dB |
| 10 | 44.5 dB at 6.44 MHz | 45.9 dB at 20.24 MHz | 44.3 dB | 45.7 dB |
| 11 | 43.5 dB at 38.64 MHz | 43.2 dB at 22.08 MHz | 43.5 dB | 43.0 dB |
| 12 | 49.5 dB at 11.96 MHz | 50.8 dB at 8.28 MHz | 48.7 dB | 50.0 dB |
| 13 | 50.0 dB at 25.76 MHz | 46.0 dB at 13.80 MHz | 48.7 dB | 46.8 dB |
| 14 | 46.0 dB at 32.20 MHz | 44.1 dB at 17.48 MHz | 46.1 dB | 44.0 dB |
| 15 | 41.5 dB at 8.28 MHz | 43.2 dB at 7.36 MHz | 41.7 dB | 43.5 dB |
| 16 | 51.3 dB at 17.48 MHz | 50.0 dB at 11.96 MHz | 52.0 dB | 50.6 dB |
| 17 | 41.7 dB at 10.12 MHz | 43.2 dB at 6.44 MHz | 41.7 dB | 43.1 dB |
| 18 | 39.2 dB at 25.76 MHz | 38.7 dB at 13.80 MHz | 39.2 dB | 38.7 dB |
| 19 | 48.6 dB at 20.24 MHz | 47.7 dB at 11.96 MHz | 47.6 dB | 46.9 dB |
| 20 | 44.9 dB at 25.76 MHz | 44.3 dB at 14.72 MHz | 44.9 dB | 44.3 dB |
| Worst | 39.2 dB | 38.7 dB | 38.5 dB | 38.7 dB |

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

`make trim-hold JOBS=3` wrote this section with `python3 -m pudrix.trimhold record --jobs 3`. It ran `signoff sim pudrix/trimhold.toml trim_hold --corner trim_X --samples 0 -j 1 --out build/signoff/trimhold.X` for each process X, 3 at once, in 9.9 min of wall time. The runs trim_tt, trim_ss, trim_ff, trim_sf, trim_fs simulated the schematic of pudrix_bias, pudrix_buffer, pudrix_caps, pudrix_pins, with the extracted pudrix_gm. The source of a run is the commit that it started from, with the folders that differed from it and a digest of those changes.

| Process | Wall time | Source |
|---|---|---|
| tt | 5.1 min | ff00674 |
| ss | 5.9 min | ff00674 |
| ff | 5.0 min | ff00674 |
| sf | 4.3 min | ff00674 |
| fs | 4.8 min | ff00674 |

The Pudrix specification bounds the trimmed cutoff at 19.0 to 21.0 MHz in the 20 MHz range and 9.5 to 10.5 MHz in the 10 MHz range, and the group delay deviation at 3 % in both ranges (rows f3db_20, group_delay_20, f3db_10, group_delay_10). The last two columns say whether a corner held them at every supply and temperature. The worst cutoff error is taken against 20 or 10 MHz.

| Process | Code | Range | Lowest cutoff | Highest cutoff | Worst cutoff error | Largest group delay deviation | Cutoff limits | Group delay limit |
|---|---|---|---|---|---|---|---|---|
| tt | 4 | 20 MHz | 19.74 MHz at 3.0 V, -40 C | 20.21 MHz at 3.6 V, 125 C | -1.3 % | 0.76 % at 3.6 V, 125 C | held | held |
| tt | 4 | 10 MHz | 9.94 MHz at 3.0 V, -40 C | 9.99 MHz at 3.6 V, 125 C | -0.6 % | 0.88 % at 3.6 V, 125 C | held | held |
| ss | 7 | 20 MHz | 20.23 MHz at 3.0 V, -40 C | 20.62 MHz at 3.6 V, 125 C | +3.1 % | 1.05 % at 3.6 V, 125 C | held | held |
| ss | 7 | 10 MHz | 10.08 MHz at 3.0 V, 125 C | 10.13 MHz at 3.6 V, -40 C | +1.3 % | 1.03 % at 3.6 V, 125 C | held | held |
| ff | 1 | 20 MHz | 19.37 MHz at 3.0 V, -40 C | 19.91 MHz at 3.6 V, 125 C | -3.1 % | 0.61 % at 3.6 V, 125 C | held | held |
| ff | 1 | 10 MHz | 9.81 MHz at 3.0 V, -40 C | 9.91 MHz at 3.6 V, 125 C | -1.9 % | 0.84 % at 3.6 V, 125 C | held | held |
| sf | 1 | 20 MHz | 19.41 MHz at 3.0 V, -40 C | 20.05 MHz at 3.6 V, 125 C | -3.0 % | 0.62 % at 3.6 V, 125 C | held | held |
| sf | 1 | 10 MHz | 9.82 MHz at 3.0 V, -40 C | 9.95 MHz at 3.6 V, 125 C | -1.8 % | 0.91 % at 3.6 V, 125 C | held | held |
| fs | 6 | 20 MHz | 19.51 MHz at 3.0 V, -40 C | 19.81 MHz at 3.6 V, 125 C | -2.5 % | 0.95 % at 3.6 V, 125 C | held | held |
| fs | 6 | 10 MHz | 9.75 MHz at 3.0 V, 125 C | 9.80 MHz at 3.6 V, -40 C | -2.5 % | 0.92 % at 3.6 V, 125 C | held | held |
