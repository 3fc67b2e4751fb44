# Block of the crossing report tests
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {ib = 2e-08}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -20
params = {ib = 2e-08}

[[bench]]
name = "op"
deck = "benches/symdiff_ota/op.spice"

[[bench]]
name = "dc"
deck = "benches/symdiff_ota/dc.spice"

[[bench]]
name = "gmtool"
deck = "benches/symdiff_ota/gmtool.spice"

[[bench]]
name = "offset"
deck = "benches/symdiff_ota/offset.spice"

[[spec]]
name = "supply_current"
figure = "op.idd_na"
max = 30
unit = "nA"

[[spec]]
name = "bias_delivered"
figure = "op.idd_na"
min = 15
unit = "nA"

[[spec]]
name = "linear_range"
figure = "dc.flat_mv"
min = 40
unit = "mV"

[[spec]]
name = "gm_vs_tool"
figure = "gmtool.gm_error_pct"
min = -25
max = 25
unit = "%"

[[spec]]
name = "offset_mean"
figure = "offset.vos_mv"
samples = 40
statistic = "mean"
stretch = true  # gates nothing
unit = "mV"

[[spec]]
name = "area"
figure = "symdiff_ota.area_um2"
max = 2000
unit = "um2"
