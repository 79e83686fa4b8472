# Crossings and mismatch

Pudrix is a fully differential third-order Bessel gm-C lowpass on IHP SG13G2. This page holds the runs made outside CI by `make crossings` and `make mismatch`, and is written by `pudrix/crossings.py` from signoff's printed output of those runs. A figure is met or missed as signoff judged it, and a run, bench or row that gave no verdict is listed as failed with its reason. Each section names the cells that its runs simulated from their schematics, and any other cell was simulated from its extracted layout. Rerun the targets rather than editing the page.

## Crossings

The benches trim, thd, integrator, cmloop, biasloop, startup, range_toggle, psrr ran at the crossings below, one signoff command each and with no mismatch samples. The psrr bench therefore ran once at each crossing, with the two halves of the filter equal, so its rejection figure shows only that the bench ran. The configuration `pudrix/crossings.toml` includes the project's sign-off configuration and adds the corners that `--corner` and `--at` cannot reach. The source is the commit that a run started from, with the folders that differed from it and a digest of those changes.

| Crossing | MOS | HBT | rppd and MIM | VDD | Temperature | Wall time | Source | Command |
|---|---|---|---|---|---|---|---|---|
| ss_hot | ss | wcs | wcs | 3.0 V | 125 C | 8.3 min | ef4d36a | `signoff sim pudrix/crossings.toml trim thd integrator cmloop biasloop startup range_toggle psrr --corner slow_cold --at temp=125 --samples 0 -j 6 --out build/signoff/crossings.ss_hot` |
| ff_cold | ff | bcs | bcs | 3.6 V | -40 C | 6.4 min | ef4d36a | `signoff sim pudrix/crossings.toml trim thd integrator cmloop biasloop startup range_toggle psrr --corner fast_hot --at temp=-40 --samples 0 -j 6 --out build/signoff/crossings.ff_cold` |
| ff_low_vdd | ff | bcs | bcs | 3.0 V | 125 C | 8.1 min | ef4d36a | `signoff sim pudrix/crossings.toml trim thd integrator cmloop biasloop startup range_toggle psrr --corner fast_hot --at vdd=3.0 --samples 0 -j 6 --out build/signoff/crossings.ff_low_vdd` |
| tt_bcs | tt | typical | bcs | 3.3 V | 27 C | 6.1 min | ef4d36a | `signoff sim pudrix/crossings.toml trim thd integrator cmloop biasloop startup range_toggle psrr --corner tt_bcs --samples 0 -j 6 --out build/signoff/crossings.tt_bcs` |
| tt_wcs | tt | typical | wcs | 3.3 V | 27 C | 6.2 min | ef4d36a | `signoff sim pudrix/crossings.toml trim thd integrator cmloop biasloop startup range_toggle psrr --corner tt_wcs --samples 0 -j 6 --out build/signoff/crossings.tt_wcs` |
| sf | sf | typical | typical | 3.3 V | 27 C | 7.6 min | ef4d36a | `signoff sim pudrix/crossings.toml trim thd integrator cmloop biasloop startup range_toggle psrr --corner sf --samples 0 -j 6 --out build/signoff/crossings.sf` |
| fs | fs | typical | typical | 3.3 V | 27 C | 6.7 min | ef4d36a | `signoff sim pudrix/crossings.toml trim thd integrator cmloop biasloop startup range_toggle psrr --corner fs --samples 0 -j 6 --out build/signoff/crossings.fs` |

The runs ss_hot, ff_cold, ff_low_vdd, tt_bcs, tt_wcs, sf, fs simulated the schematic of pudrix_bias, pudrix_buffer, pudrix_caps, pudrix_pins. A figure is given as signoff printed it, followed by signoff's verdict on the row, if any, that holds it. With `--corner`, signoff judges every row at the crossing, also a row that CI holds at fewer corners.

| Figure | Row | ss_hot | ff_cold | ff_low_vdd | tt_bcs | tt_wcs | sf | fs |
|---|---|---|---|---|---|---|---|---|
| trim.code | no row | 6 | 1 | 1 | 1 | 6 | 4 | 4 |
| trim.f3db_10_mhz | f3db_10 (at least 9.5 and at most 10.5 MHz) | 9.7842 met | 9.8251 met | 9.9228 met | 9.8338 met | 9.8468 met | 9.9909 met | 9.9964 met |
| trim.gd_dev_10_pct | group_delay_10 (at most 3 %) | 0.89479 met | 0.27575 met | 0.79729 met | 0.50739 met | 0.41293 met | 0.40885 met | 0.43271 met |
| trim.f3db_10_untrimmed_mhz | f3db_10_untrimmed (at least 8.5 and at most 11.5 MHz, stretch) | 9.0684 met | 11.059 met | 11.136 met | 11.059 met | 9.1143 met | 9.9909 met | 9.9964 met |
| trim.f3db_20_mhz | f3db_20 (at least 19 and at most 21 MHz) | 20.002 met | 19.407 met | 19.943 met | 19.57 met | 19.781 met | 19.994 met | 19.997 met |
| trim.gd_dev_20_pct | group_delay_20 (at most 3 %) | 0.87897 met | 0.096445 met | 0.52814 met | 0.15465 met | 0.20065 met | 0.12492 met | 0.14205 met |
| trim.f3db_20_untrimmed_mhz | f3db_20_untrimmed (at least 17 and at most 23 MHz, stretch) | 18.429 met | 21.902 met | 22.509 met | 22.098 met | 18.253 met | 19.994 met | 19.997 met |
| trim.noise_uvrms | noise (at most 400 uV) | 339.28 met | 348.36 met | 359.21 met | 354.85 met | 323.83 met | 334.18 met | 334 met |
| thd.code | no row | 6 | 1 | 1 | 1 | 6 | 4 | 4 |
| thd.thd_dbc | thd (at most -45 dBc) | -58.039 met | -69.124 met | -62.538 met | -66.044 met | -61.39 met | -63.523 met | -63.467 met |
| thd.thd_dbc | thd_stretch (at most -55 dBc, stretch) | -58.039 met | -69.124 met | -62.538 met | -66.044 met | -61.39 met | -63.523 met | -63.467 met |
| thd.vce_max_v | vce_max (at most 1.5 V) | 1.0617 met | 1.2522 met | 1.0485 met | 1.1816 met | 1.1708 met | 1.1755 met | 1.1755 met |
| thd.vce_min_v | no row | 0.25618 | 0.42337 | 0.26014 | 0.39326 | 0.38894 | 0.39075 | 0.3916 |
| integrator.gain_node1 | no row | 57.204 | 104.89 | 58.45 | 82.215 | 84.259 | 87.14 | 84.004 |
| integrator.gain_node2 | no row | 57.229 | 104.9 | 58.461 | 82.233 | 84.275 | 87.157 | 84.021 |
| integrator.gain_node3 | no row | 57.939 | 104.77 | 58.494 | 82.085 | 84.295 | 87.062 | 83.949 |
| integrator.gain | integrator_gain (at least 50) | 57.204 met | 104.77 met | 58.45 met | 82.085 met | 84.259 met | 87.062 met | 83.949 met |
| cmloop.pm_deg | cm_loop_pm (at least 50 deg) | 77.727 met | 73.81 met | 70.517 met | 72.468 met | 78.881 met | 75.993 met | 75.995 met |
| biasloop.pm_deg | bias_loop_pm (at least 50 deg) | 80.855 met | 78.192 met | 77.904 met | 78.413 met | 80.565 met | 79.515 met | 79.686 met |
| startup.settle_us | startup (at most 20 us) | 1.0639 met | 0.9 met | 0.9 met | 0.9 met | 1.0543 met | 0.9 met | 0.88 met |
| startup.idd_ma | supply_current (at most 8 mA, held at tt in CI) | 6.1306 met | 6.9471 met | 6.7142 met | 6.8436 met | 6.2745 met | 6.5277 met | 6.5324 met |
| range_toggle.settle_us | range_toggle_settle (at most 5 us) | 1.7451 met | 1.6702 met | 1.4392 met | 1.589 met | 1.7493 met | 1.6911 met | 1.6644 met |
| range_toggle.vce_max_v | range_toggle_vce (at most 1.5 V) | 1.0653 met | 1.25 met | 1.0445 met | 1.1783 met | 1.1729 met | 1.1755 met | 1.1755 met |
| range_toggle.vce_min_v | no row | 0.22191 | 0.42307 | 0.23461 | 0.36708 | 0.35064 | 0.35956 | 0.35977 |
| psrr.rejection_10_db | no row | 85.078 | 87.638 | 87.449 | 87.607 | 87.662 | 87.558 | 87.576 |
| psrr.rejection_20_db | no row | 84.297 | 88.015 | 87.807 | 88.009 | 87.525 | 87.644 | 87.691 |
| psrr.rejection_db | no row | 84.297 | 87.638 | 87.449 | 87.607 | 87.525 | 87.558 | 87.576 |

## Mismatch

The benches trim, offset ran over 20 mismatch samples (seeds 1 to 20) at tt in 12.3 min of wall time, with `signoff sim pudrix/crossings.toml trim offset --corner tt --samples 20 -j 6 --out build/signoff/crossings.mismatch`, starting from ef4d36a. Least, greatest and sigma are signoff's own summary of the samples. A figure that is equal in every sample has a sigma of 0. The run simulated the schematic of pudrix_bias, pudrix_buffer, pudrix_caps, pudrix_pins.

| Figure | Least | Greatest | Sigma |
|---|---|---|---|
| trim.code | 4 | 4 | 0 |
| trim.f3db_10_mhz | 9.8064 | 10.085 | 0.0762 |
| trim.gd_dev_10_pct | 0.04959 | 1.4773 | 0.419 |
| trim.f3db_10_untrimmed_mhz | 9.8064 | 10.085 | 0.0762 |
| trim.f3db_20_mhz | 19.614 | 20.181 | 0.152 |
| trim.gd_dev_20_pct | 0.048931 | 1.2329 | 0.325 |
| trim.f3db_20_untrimmed_mhz | 19.614 | 20.181 | 0.152 |
| trim.noise_uvrms | 332.54 | 336.66 | 1.14 |
| offset.offset_mv | -44.966 | 56.373 | 22.8 |
| offset.offset_abs_mv | 1.7768 | 56.373 | 14.8 |
