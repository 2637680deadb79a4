# Limits of the datasheet table tests, on the made-up kit nokit
kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "weak_hot"
process = "ss"
vdd = 1.08
temp = 125

[[corner]]
name = "strong_cold"
process = "ff"
vdd = 1.32
temp = -40

[[spec]]
name = "peak"
figure = "hbm.peak_v"
max = 3.3
unit = "V"
about = "peak rail voltage, 2 kV HBM"

[[spec]]
name = "model_err"
figure = "model.err_pct"
max = 5.0
unit = "%"
about = "model against transistors"
corners = ["tt"]

[[spec]]
name = "current"
figure = "release.iclamp_ua"
max = 10.0
unit = "uA"
about = "clamp current after an event"

[[spec]]
name = "ramp"
figure = "ramp.iclamp_peak_ma"
max = 1.0
unit = "mA"
about = "peak clamp current over a fast ramp"
stretch = true
