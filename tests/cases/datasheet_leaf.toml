# one drawn leaf of the datasheet table tests
kind = "analog"
kit = "nokit"

[library]
cells = ["core"]
layout = "build/gds/{cell}.gds"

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

[[spec]]
name = "rc_ns"
figure = "timer.rc_ns"
min = 35.0
max = 45.0
unit = "ns"
about = "time constant of the drawn timer"
