# Locked part of the datasheet case (hand-written, not a real run)
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.14
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.26
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "fp"
figure = "filter.fp_khz"
min = 99.0
max = 101.0
unit = "kHz"
about = "pole frequency within 1% of 100 kHz"

[[spec]]
name = "fp_mc"
figure = "filter.fp_khz"
min = 99.0
max = 101.0
samples = 3
unit = "kHz"
about = "pole frequency, mismatch"

[[spec]]
name = "qp_mc"
figure = "filter.qp"
min = 28.5
max = 31.5
samples = 3
about = "pole Q, mismatch"

[[spec]]
name = "idd"
figure = "filter.idd_ua"
max = 500.0
corners = ["tt"]
reason = "typical only"
unit = "uA"
about = "supply current"

[[spec]]
name = "dr"
figure = "noise.dr_db"
min = 66.0
stretch = true
unit = "dB"
about = "dynamic range"

[[spec]]
name = "hd3"
figure = "model.hd3_dbc"
max = -60.0
unit = "dBc"
about = "third harmonic, \"model\" | corner curve"
