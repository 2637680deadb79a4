include = "tests/cases/datasheet.limits.toml"

[library]
cells = ["core", "slice"]

[[spec]]
name = "window"
figure = "hold.v_rel"
min = 1.32
max = 2.0
unit = "V"
about = "release level"

[[spec]]
name = "gap"
figure = "hold.trip_gap_v"
min = 0.02
unit = "V"
about = "trip gap"
corners = ["tt", "weak_hot"]
samples = 2

[[spec]]
name = "rc"
figure = "timer.rc_ns"
max = 100.0
unit = "ns"
about = "RC product"
corners = ["tt"]

[[cell]]
name = "core"
layout = "build/gds/core.gds"

[[cell]]
name = "slice"
layout = "build/gds/slice.gds"
