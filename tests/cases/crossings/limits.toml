kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "f3db_20"
figure = "trim.f3db_20_mhz"
min = 19.0
max = 21.0
unit = "MHz"

[[spec]]
name = "thd"
figure = "thd.thd_dbc"
max = -45
unit = "dBc"

[[spec]]
name = "thd_stretch"
figure = "thd.thd_dbc"
max = -55
unit = "dBc"
stretch = true

[[spec]]
name = "supply_current"
figure = "thd.idd_ma"
max = 8
unit = "mA"
corners = ["tt"]
reason = "bound at typical"

[[spec]]
name = "cm_loop_pm"
figure = "cmloop.pm_deg"
min = 50
unit = "deg"

[[spec]]
name = "ripple_rejection"
figure = "psrr.rejection_db"
min = 36
unit = "dB"
samples = 20
