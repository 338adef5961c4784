include = "crossings_limits.toml"

[[corner]]
name = "x_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
params = {dvdd = 1.62}

[[corner]]
name = "x_hot"
process = "ff"
vdd = 1.98
temp = 105
res = "low"
cap = "low"
params = {dvdd = 1.62}

[[spec]]
name = "switch_resistance"
figure = "switches.ron_max_kohm"
max = 1.5
unit = "kOhm"
about = "Worst switch on-resistance"
