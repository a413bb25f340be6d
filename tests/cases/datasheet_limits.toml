kind = "models"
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

[[corner]]
name = "fast"
process = "ff"
vdd = 1.9
temp = 85

[[spec]]
name = "span"
figure = "tune.span_mhz"
min = 50
unit = "MHz"
about = "Tuning span"

[[spec]]
name = "startup"
figure = "trim.startup_ns"
max = 40
unit = "ns"
about = "Start-up"

[[spec]]
name = "amplitude"
figure = "trim.amp_mv"
min = 200
max = 400
unit = "mV"
about = "Tank amplitude"

[[spec]]
name = "amplitude_mismatch"
figure = "trim.amp_mv"
min = 200
max = 400
unit = "mV"
about = "Tank amplitude, mismatch samples"
samples = 3

[[spec]]
name = "untrimmed"
figure = "trim.untrimmed_err_mhz"
stretch = true
unit = "MHz"
about = "Error before trim"

[[spec]]
name = "noise"
figure = "pnoise.pn_1mhz_dbc"
max = -105
unit = "dBc/Hz"
about = "Phase noise"
stretch = true

[[spec]]
name = "current"
figure = "supply.idd_ma"
max = 1.2
unit = "mA"
about = "Supply current"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "agreement"
figure = "model.freq_err_pct"
max = 0.5
unit = "%"
about = "Model agreement"
corners = ["tt"]
reason = "typical only"
