[[corner]]
name = "typ"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "amp_phase_margin"
figure = "loops.amp_pm_deg"
min = 50
unit = "deg"

[[spec]]
name = "comparator_offset"
figure = "comp_offset.offset_mv"
max = 20
unit = "mV"
samples = 30
statistic = "sigma"

[[spec]]
name = "analog_power"
figure = "switches.power_mw"
max = 0.8
corners = ["typ"]
reason = "typical only"
