include = "limits.toml"

[[corner]]
name = "sf"
process = "sf"
vdd = 3.3
temp = 27
