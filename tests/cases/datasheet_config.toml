# Project part of the datasheet case
include = "tests/cases/datasheet_limits.toml"
name = "notch"

[spice]
options = "reltol=1e-4"

[[bench]]
name = "tg"
deck = "benches/tg_sweep.sp"

[[spec]]
name = "tg_ron"
figure = "tg.ron_max_kohm"
max = 6.0
unit = "kohm"
about = "worst transmission-gate on-resistance"
