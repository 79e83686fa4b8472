# Crossings and mismatch

Pudrix is a fully differential third-order Bessel gm-C lowpass on IHP SG13G2. This page holds the runs made outside CI by `make crossings` and `make mismatch`, and is written by `pudrix/crossings.py` from signoff's printed output of those runs. A figure is met or missed as signoff judged it, and a run, bench or row that gave no verdict is listed as failed with its reason. Rerun the targets rather than editing the page.

## Crossings

The benches trim, thd, integrator, cmloop, biasloop, startup, range_toggle, psrr ran at the crossings below, one signoff command each and with no mismatch samples. The psrr bench therefore ran once at each crossing, with the two halves of the filter equal, so its rejection figure shows only that the bench ran. The configuration `pudrix/crossings.toml` includes the project's sign-off configuration and adds the corners that `--corner` and `--at` cannot reach. The source is the commit that a run started from, with the folders that differed from it and a digest of those changes.

| Crossing | MOS | HBT | rppd and MIM | VDD | Temperature | Wall time | Source | Command |
|---|---|---|---|---|---|---|---|---|
| ss_hot | ss | wcs | wcs | 3.0 V | 125 C | 6.6 min | adb01c5 with uncommitted changes in benches, circuits, pudrix (d146ef6) | `signoff sim pudrix/crossings.toml trim thd integrator cmloop biasloop startup range_toggle psrr --corner slow_cold --at temp=125 --samples 0 -j 2 --out build/signoff/crossings.ss_hot` |
| ff_cold | ff | bcs | bcs | 3.6 V | -40 C | 6.4 min | adb01c5 with uncommitted changes in benches, circuits, pudrix (d146ef6), and adb01c5 with uncommitted changes in benches, circuits, pudrix, signoff (f236113) at its end | `signoff sim pudrix/crossings.toml trim thd integrator cmloop biasloop startup range_toggle psrr --corner fast_hot --at temp=-40 --samples 0 -j 2 --out build/signoff/crossings.ff_cold` |
| ff_low_vdd | ff | bcs | bcs | 3.0 V | 125 C | 6.3 min | adb01c5 with uncommitted changes in benches, circuits, pudrix, signoff (f236113), and da803ee with uncommitted changes in benches, circuits, pudrix, signoff (015b1c4) at its end | `signoff sim pudrix/crossings.toml trim thd integrator cmloop biasloop startup range_toggle psrr --corner fast_hot --at vdd=3.0 --samples 0 -j 2 --out build/signoff/crossings.ff_low_vdd` |
| tt_bcs | tt | typical | bcs | 3.3 V | 27 C | 5.3 min | da803ee with uncommitted changes in benches, circuits, pudrix, signoff (015b1c4) | `signoff sim pudrix/crossings.toml trim thd integrator cmloop biasloop startup range_toggle psrr --corner tt_bcs --samples 0 -j 2 --out build/signoff/crossings.tt_bcs` |
| tt_wcs | tt | typical | wcs | 3.3 V | 27 C | 4.1 min | da803ee with uncommitted changes in benches, circuits, pudrix, signoff (015b1c4) | `signoff sim pudrix/crossings.toml trim thd integrator cmloop biasloop startup range_toggle psrr --corner tt_wcs --samples 0 -j 2 --out build/signoff/crossings.tt_wcs` |
| sf | sf | typical | typical | 3.3 V | 27 C | 4.2 min | da803ee with uncommitted changes in benches, circuits, pudrix, signoff (015b1c4) | `signoff sim pudrix/crossings.toml trim thd integrator cmloop biasloop startup range_toggle psrr --corner sf --samples 0 -j 2 --out build/signoff/crossings.sf` |
| fs | fs | typical | typical | 3.3 V | 27 C | 4.2 min | da803ee with uncommitted changes in benches, circuits, pudrix, signoff (015b1c4), and da803ee with uncommitted changes in benches, circuits, pudrix, signoff (34f3d05) at its end | `signoff sim pudrix/crossings.toml trim thd integrator cmloop biasloop startup range_toggle psrr --corner fs --samples 0 -j 2 --out build/signoff/crossings.fs` |

The runs ss_hot, ff_cold, ff_low_vdd, tt_bcs, tt_wcs, sf, fs simulated the schematic of pudrix_bias, pudrix_buffer, pudrix_caps, pudrix_gm, pudrix_pins. A figure is given as signoff printed it, followed by signoff's verdict on the row, if any, that holds it. With `--corner`, signoff judges every row at the crossing, also a row that CI holds at fewer corners.

| Figure | Row | ss_hot | ff_cold | ff_low_vdd | tt_bcs | tt_wcs | sf | fs |
|---|---|---|---|---|---|---|---|---|
| trim.code | no row | 7 | 1 | 1 | 1 | 6 | 4 | 4 |
| trim.f3db_10_mhz | f3db_10 (at least 9.5 and at most 10.5 MHz) | 10.079 met | 9.8802 met | 9.8951 met | 9.8566 met | 9.8389 met | 9.9969 met | 10.002 met |
| trim.gd_dev_10_pct | group_delay_10 (at most 3 %) | 0.68307 met | 0.35181 met | 0.73734 met | 0.52821 met | 0.3689 met | 0.3946 met | 0.41697 met |
| trim.f3db_10_untrimmed_mhz | f3db_10_untrimmed (at least 8.5 and at most 11.5 MHz, stretch) | 9.0234 met | 11.104 met | 11.072 met | 11.061 met | 9.1225 met | 9.9969 met | 10.002 met |
| trim.f3db_20_mhz | f3db_20 (at least 19 and at most 21 MHz) | 20.421 met | 19.607 met | 19.8 met | 19.642 met | 19.721 met | 19.994 met | 19.997 met |
| trim.gd_dev_20_pct | group_delay_20 (at most 3 %) | 0.5358 met | 0.12518 met | 0.43042 met | 0.23672 met | 0.18648 met | 0.15878 met | 0.17388 met |
| trim.f3db_20_untrimmed_mhz | f3db_20_untrimmed (at least 17 and at most 23 MHz, stretch) | 18.227 met | 22.061 met | 22.206 met | 22.082 met | 18.261 met | 19.994 met | 19.997 met |
| trim.noise_uvrms | noise (at most 400 uV) | 326.22 met | 348.7 met | 354.68 met | 353.3 met | 321.04 met | 331.94 met | 331.77 met |
| thd.code | no row | 7 | 1 | 1 | 1 | 6 | 4 | 4 |
| thd.thd_dbc | thd (at most -45 dBc) | -57.685 met | -69.371 met | -62.545 met | -66.192 met | -61.584 met | -63.715 met | -63.634 met |
| thd.thd_dbc | thd_stretch (at most -55 dBc, stretch) | -57.685 met | -69.371 met | -62.545 met | -66.192 met | -61.584 met | -63.715 met | -63.634 met |
| thd.vce_max_v | vce_max (at most 1.5 V) | 1.0596 met | 1.2519 met | 1.0481 met | 1.1812 met | 1.1705 met | 1.1751 met | 1.1751 met |
| thd.vce_min_v | no row | 0.25208 | 0.42362 | 0.2588 | 0.39113 | 0.38526 | 0.3878 | 0.38867 |
| integrator.gain_node1 | no row | 57.967 | 105.01 | 58.474 | 82.299 | 85.261 | 87.638 | 84.522 |
| integrator.gain_node2 | no row | 57.99 | 105.02 | 58.483 | 82.313 | 85.272 | 87.651 | 84.534 |
| integrator.gain_node3 | no row | 58.696 | 104.88 | 58.515 | 82.16 | 85.28 | 87.547 | 84.453 |
| integrator.gain | integrator_gain (at least 50) | 57.967 met | 104.88 met | 58.474 met | 82.16 met | 85.261 met | 87.547 met | 84.453 met |
| cmloop.pm_deg | cm_loop_pm (at least 50 deg) | 85.441 met | 79.037 met | 75.345 met | 77.339 met | 85.871 met | 81.847 met | 81.852 met |
| biasloop.pm_deg | bias_loop_pm (at least 50 deg) | 80.849 met | 78.186 met | 77.898 met | 78.407 met | 80.559 met | 79.51 met | 79.68 met |
| startup.settle_us | startup (at most 20 us) | 0.94 met | 0.92 met | 0.92 met | 0.94 met | 0.92 met | 0.92 met | 0.92 met |
| startup.idd_ma | supply_current (at most 8 mA, held at tt in CI) | 6.1311 met | 6.9477 met | 6.7148 met | 6.8444 met | 6.2755 met | 6.5286 met | 6.5332 met |
| range_toggle.settle_us | range_toggle_settle (at most 5 us) | 1.3315 met | 1.2371 met | 1.1207 met | 1.5855 met | 1.7603 met | 1.6943 met | 1.6666 met |
| range_toggle.vce_max_v | range_toggle_vce (at most 1.5 V) | 1.0649 met | 1.2501 met | 1.0439 met | 1.178 met | 1.1726 met | 1.1752 met | 1.1751 met |
| range_toggle.vce_min_v | no row | 0.20444 | 0.42226 | 0.22255 | 0.36471 | 0.35001 | 0.35776 | 0.35801 |
| psrr.rejection_10_db | no row | 189.87 | 198.76 | 165.13 | 164.23 | 163.24 | 163.62 | 163.98 |
| psrr.rejection_20_db | no row | 191.41 | 199.21 | 164.71 | 164.14 | 162.88 | 163.65 | 163.12 |
| psrr.rejection_db | no row | 189.87 | 198.76 | 164.71 | 164.14 | 162.88 | 163.62 | 163.12 |

## Mismatch

The benches trim, offset ran over 20 mismatch samples (seeds 1 to 20) at tt in 32.3 min of wall time, with `signoff sim pudrix/crossings.toml trim offset --corner tt --samples 20 -j 2 --out build/signoff/crossings.mismatch`, starting from 2305930 with uncommitted changes in benches, circuits, pudrix, signoff (0cccac1), and 9085dc4 at its end. Least, greatest and sigma are signoff's own summary of the samples. A figure that is equal in every sample has a sigma of 0. The run simulated the schematic of pudrix_bias, pudrix_buffer, pudrix_caps, pudrix_pins.

| Figure | Least | Greatest | Sigma |
|---|---|---|---|
| trim.code | 4 | 4 | 0 |
| trim.f3db_10_mhz | 9.8147 | 10.093 | 0.0761 |
| trim.gd_dev_10_pct | 0.057672 | 1.4691 | 0.416 |
| trim.f3db_10_untrimmed_mhz | 9.8147 | 10.093 | 0.0761 |
| trim.f3db_20_mhz | 19.631 | 20.198 | 0.152 |
| trim.gd_dev_20_pct | 0.040179 | 1.2207 | 0.325 |
| trim.f3db_20_untrimmed_mhz | 19.631 | 20.198 | 0.152 |
| trim.noise_uvrms | 332.51 | 336.63 | 1.14 |
| offset.offset_mv | -44.973 | 56.369 | 22.8 |
| offset.offset_abs_mv | 1.7793 | 56.369 | 14.8 |
