kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.7
temp = -40

[[spec]]
name = "core_oscillation"
figure = "core_osc.freq_mhz"
min = 2200
max = 2700
unit = "MHz"
about = "Core with the coil"
