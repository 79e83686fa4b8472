| Figure | Row | sf |
|---|---|---|
| trim.code | no row | 4 |
| trim.f3db_20_mhz | f3db_20 (at least 19 and at most 21 MHz) | 20.414 met |
| trim.gd_dev_20_pct | no row | 1.2 |
| thd.thd_dbc | thd (at most -45 dBc) | -52.123 met |
| thd.thd_dbc | thd_stretch (at most -55 dBc, stretch) | -52.123 missed |
| thd.vce_max_v | no row | 1.2345 |
| thd.idd_ma | supply_current (at most 8 mA, held at tt in CI) | 9.5 missed |
| cmloop.pm_deg | cm_loop_pm (at least 50 deg) | failed (1) |
