# Crossings and mismatch

Pudrix is a fully differential third-order Bessel gm-C lowpass on IHP SG13G2. This page holds the runs made outside CI by `make crossings` and `make mismatch`, and is written by `pudrix/crossings.py` from signoff's printed output of those runs. A figure is met or missed as signoff judged it, and a run, bench or row that gave no verdict is listed as failed with its reason. Each section names the cells that its runs simulated from their schematics, and any other cell was simulated from its extracted layout. Rerun the targets rather than editing the page.

## Crossings

The benches trim, thd, integrator, cmloop, biasloop, startup, range_toggle, psrr, pd, dac ran at the crossings below, one signoff command each and with no mismatch samples. The psrr bench therefore ran once at each crossing, with the two halves of the filter equal, so its rejection figure shows only that the bench ran. The configuration `pudrix/crossings.toml` includes the project's sign-off configuration and adds the corners that `--corner` and `--at` cannot reach. The source is the commit that a run started from, with the folders that differed from it and a digest of those changes.

| Crossing | MOS | HBT | rppd and MIM | VDD | Temperature | Wall time | Source | Command |
|---|---|---|---|---|---|---|---|---|
| ss_hot | ss | wcs | wcs | 3.0 V | 125 C | 12.3 min | ff00674 | `signoff sim pudrix/crossings.toml trim thd integrator cmloop biasloop startup range_toggle psrr pd dac --corner slow_cold --at temp=125 --samples 0 -j 4 --out build/signoff/crossings.ss_hot` |
| ff_cold | ff | bcs | bcs | 3.6 V | -40 C | 7.1 min | ff00674 | `signoff sim pudrix/crossings.toml trim thd integrator cmloop biasloop startup range_toggle psrr pd dac --corner fast_hot --at temp=-40 --samples 0 -j 4 --out build/signoff/crossings.ff_cold` |
| ff_low_vdd | ff | bcs | bcs | 3.0 V | 125 C | 12.0 min | ff00674 | `signoff sim pudrix/crossings.toml trim thd integrator cmloop biasloop startup range_toggle psrr pd dac --corner fast_hot --at vdd=3.0 --samples 0 -j 4 --out build/signoff/crossings.ff_low_vdd` |
| tt_bcs | tt | typical | bcs | 3.3 V | 27 C | 9.0 min | ff00674 | `signoff sim pudrix/crossings.toml trim thd integrator cmloop biasloop startup range_toggle psrr pd dac --corner tt_bcs --samples 0 -j 4 --out build/signoff/crossings.tt_bcs` |
| tt_wcs | tt | typical | wcs | 3.3 V | 27 C | 7.7 min | ff00674 | `signoff sim pudrix/crossings.toml trim thd integrator cmloop biasloop startup range_toggle psrr pd dac --corner tt_wcs --samples 0 -j 4 --out build/signoff/crossings.tt_wcs` |
| sf | sf | typical | typical | 3.3 V | 27 C | 9.0 min | ff00674 | `signoff sim pudrix/crossings.toml trim thd integrator cmloop biasloop startup range_toggle psrr pd dac --corner sf --samples 0 -j 4 --out build/signoff/crossings.sf` |
| fs | fs | typical | typical | 3.3 V | 27 C | 9.1 min | ff00674 | `signoff sim pudrix/crossings.toml trim thd integrator cmloop biasloop startup range_toggle psrr pd dac --corner fs --samples 0 -j 4 --out build/signoff/crossings.fs` |

The runs ss_hot, ff_cold, ff_low_vdd, tt_bcs, tt_wcs, sf, fs simulated the schematic of pudrix_bias, pudrix_buffer, pudrix_caps, pudrix_pins. A figure is given as signoff printed it, followed by signoff's verdict on the row, if any, that holds it. With `--corner`, signoff judges every row at the crossing, also a row that CI holds at fewer corners.

| Figure | Row | ss_hot | ff_cold | ff_low_vdd | tt_bcs | tt_wcs | sf | fs |
|---|---|---|---|---|---|---|---|---|
| trim.code | no row | 7 | 1 | 1 | 2 | 6 | 4 | 4 |
| trim.f3db_10_mhz | f3db_10 (at least 9.5 and at most 10.5 MHz) | 10.076 met | 9.8227 met | 9.9029 met | 10.223 met | 9.7985 met | 9.9722 met | 9.9777 met |
| trim.gd_dev_10_pct | group_delay_10 (at most 3 %) | 0.84623 met | 0.28506 met | 0.79536 met | 0.48612 met | 0.42398 met | 0.42196 met | 0.4459 met |
| trim.f3db_10_untrimmed_mhz | f3db_10_untrimmed (at least 8.5 and at most 11.5 MHz, stretch) | 9.0041 met | 11.091 met | 11.115 met | 11.07 met | 9.0751 met | 9.9722 met | 9.9777 met |
| trim.f3db_20_mhz | f3db_20 (at least 19 and at most 21 MHz) | 20.62 met | 19.403 met | 19.895 met | 20.37 met | 19.677 met | 19.953 met | 19.956 met |
| trim.gd_dev_20_pct | group_delay_20 (at most 3 %) | 0.86404 met | 0.092993 met | 0.55391 met | 0.12983 met | 0.2249 met | 0.15074 met | 0.16797 met |
| trim.f3db_20_untrimmed_mhz | f3db_20_untrimmed (at least 17 and at most 23 MHz, stretch) | 18.294 met | 21.968 met | 22.456 met | 22.119 met | 18.172 met | 19.953 met | 19.956 met |
| trim.noise_uvrms | noise (at most 400 uV) | 335.07 met | 348.25 met | 359.9 met | 346.11 met | 324.72 met | 334.54 met | 334.36 met |
| thd.code | no row | 7 | 1 | 1 | 2 | 6 | 4 | 4 |
| thd.thd_dbc | thd (at most -45 dBc) | -57.694 met | -68.989 met | -62.808 met | -65.525 met | -61.495 met | -63.566 met | -63.509 met |
| thd.thd_dbc | thd_stretch (at most -55 dBc, stretch) | -57.694 met | -68.989 met | -62.808 met | -65.525 met | -61.495 met | -63.566 met | -63.509 met |
| thd.vce_max_v | vce_max (at most 1.5 V) | 1.1779 met | 1.2303 met | 1.1444 met | 1.2139 met | 1.225 met | 1.2205 met | 1.2205 met |
| thd.vce_min_v | thd_vce_min (at least 0.3 V) | 0.31116 met | 0.43324 met | 0.30758 met | 0.40369 met | 0.38567 met | 0.39356 met | 0.39362 met |
| thd.vce_dc_min_v | thd_vce_dc (at least 0.35 V) | 0.36353 met | 0.53219 met | 0.35854 met | 0.47998 met | 0.47677 met | 0.47865 met | 0.47867 met |
| integrator.gain_node1 | no row | 61.216 | 102.41 | 60.299 | 81.785 | 84.434 | 86.939 | 83.806 |
| integrator.gain_node2 | no row | 61.242 | 102.42 | 60.311 | 81.803 | 84.45 | 86.956 | 83.822 |
| integrator.gain_node3 | no row | 61.923 | 102.31 | 60.335 | 81.66 | 84.465 | 86.862 | 83.751 |
| integrator.gain | integrator_gain (at least 50) | 61.216 met | 102.31 met | 60.299 met | 81.66 met | 84.434 met | 86.862 met | 83.751 met |
| cmloop.pm_deg | cm_loop_pm (at least 50 deg) | 77.536 met | 73.844 met | 70.161 met | 72.479 met | 78.87 met | 75.994 met | 75.996 met |
| biasloop.rail_code0_deg | no row | 80.18 | 81.594 | 78.163 | 80.429 | 81.586 | 80.96 | 81.117 |
| biasloop.ie1_code0_deg | no row | 78.46 | 74.069 | 75.339 | 74.986 | 77.365 | 76.197 | 76.36 |
| biasloop.rail_code63_deg | no row | 80.213 | 81.597 | 78.179 | 80.438 | 81.594 | 80.969 | 81.125 |
| biasloop.ie1_code63_deg | no row | 75.023 | 69.659 | 70.84 | 70.687 | 73.861 | 72.288 | 72.554 |
| biasloop.pm_deg | bias_loop_pm (at least 50 deg) | 75.023 met | 69.659 met | 70.84 met | 70.687 met | 73.861 met | 72.288 met | 72.554 met |
| startup.settle_us | startup (at most 20 us) | 1.0571 met | 0.9 met | 0.92 met | 0.9 met | 1.047 met | 0.9 met | 0.9 met |
| startup.idd_ma | supply_current (at most 8 mA, held at tt in CI) | 6.1152 met | 6.9664 met | 6.6939 met | 6.8433 met | 6.2792 met | 6.5303 met | 6.535 met |
| range_toggle.settle_us | range_toggle_settle (at most 5 us) | 1.7344 met | 1.6773 met | 1.4324 met | 1.5903 met | 1.7488 met | 1.6925 met | 1.6649 met |
| range_toggle.vce_max_v | range_toggle_vce (at most 1.5 V) | 1.1833 met | 1.228 met | 1.1404 met | 1.2117 met | 1.2271 met | 1.2206 met | 1.2205 met |
| range_toggle.vce_min_v | range_toggle_vce_min (at least 0.25 V) | 0.27683 met | 0.43139 met | 0.282 met | 0.38673 met | 0.37953 met | 0.38437 met | 0.38458 met |
| psrr.rejection_10_db | no row | 84.789 | 87.735 | 87.406 | 87.651 | 87.666 | 87.58 | 87.598 |
| psrr.rejection_20_db | no row | 83.974 | 88.109 | 87.77 | 88.055 | 87.536 | 87.67 | 87.717 |
| psrr.rejection_db | no row | 83.974 | 87.735 | 87.406 | 87.651 | 87.536 | 87.58 | 87.598 |
| pd.pd_ua | pd_current (at most 10 uA, held at tt, slow_cold in CI) | 2.4532 met | 2.9599 met | 2.5387 met | 2.5426 met | 2.5424 met | 2.6294 met | 2.5378 met |
| pd.pd_ua | pd_current_hot (at most 50 uA, held at fast_hot in CI) | 2.4532 met | 2.9599 met | 2.5387 met | 2.5426 met | 2.5424 met | 2.6294 met | 2.5378 met |
| pd.wake_us | wake (at most 5 us) | 0.56613 met | 0.39863 met | 0.39925 met | 0.42803 met | 0.63095 met | 0.52915 met | 0.52589 met |
| pd.vce_max_v | pd_vce_max (at most 1.5 V) | 1.1738 met | 1.2226 met | 1.1307 met | 1.2047 met | 1.2201 met | 1.2135 met | 1.2134 met |
| dac.step_error_pct | dac_step (at most 0.1 %) | 0.022069 met | 0.012847 met | 0.0043186 met | 0.0070463 met | 0.013178 met | 0.0043582 met | 0.0042779 met |
| dac.nonmonotonic | dac_monotonic (at most 0) | 0 met | 0 met | 0 met | 0 met | 0 met | 0 met | 0 met |
| dac.span | no row | 1.3392 | 1.3601 | 1.3503 | 1.3569 | 1.3441 | 1.3499 | 1.3498 |
| dac.ie1_code0_ua | no row | 407.81 | 543.76 | 502.93 | 527.33 | 428.87 | 472.83 | 473.21 |
| dac.ie1_code63_ua | no row | 304.51 | 399.79 | 372.45 | 388.64 | 319.07 | 350.27 | 350.58 |
| dac.settle_up_us | no row | 0.18045 | 0.087769 | 0.11317 | 0.096518 | 0.14136 | 0.1158 | 0.11906 |
| dac.settle_down_us | no row | 0.23749 | 0.098304 | 0.15161 | 0.12668 | 0.18092 | 0.15192 | 0.15335 |

## Mismatch

The benches trim, offset, cell_gm ran over 20 mismatch samples (seeds 1 to 20) at tt in 27.0 min of wall time, with `signoff sim pudrix/crossings.toml trim offset cell_gm --corner tt --samples 20 -j 4 --out build/signoff/crossings.mismatch`, starting from ff00674. Least, greatest and sigma are signoff's own summary of the samples. A figure that is equal in every sample has a sigma of 0. The run simulated the schematic of pudrix_bias, pudrix_buffer, pudrix_caps, pudrix_pins.

| Figure | Least | Greatest | Sigma |
|---|---|---|---|
| trim.code | 4 | 4 | 0 |
| trim.f3db_10_mhz | 9.857 | 10.095 | 0.075 |
| trim.gd_dev_10_pct | 0.038024 | 1.487 | 0.425 |
| trim.f3db_10_untrimmed_mhz | 9.857 | 10.095 | 0.075 |
| trim.f3db_20_mhz | 19.705 | 20.186 | 0.15 |
| trim.gd_dev_20_pct | 0.067865 | 1.2527 | 0.326 |
| trim.f3db_20_untrimmed_mhz | 19.705 | 20.186 | 0.15 |
| trim.noise_uvrms | 332.14 | 336.34 | 1.24 |
| offset.offset_mv | -45.208 | 56.546 | 22.8 |
| offset.offset_abs_mv | 1.7741 | 56.546 | 14.8 |
| cell_gm.gm_us | 299.74 | 306.15 | 1.61 |
