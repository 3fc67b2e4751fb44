# Crossings of the crossing report tests
include = "tests/cases/crossings/block.toml"
name = "block_crossings"

[[corner]]
name = "fs_cold_low"
process = "fs"
vdd = 1.62
temp = -20
params = {ib = 2e-08}

[[corner]]
name = "sf_hot_high"
process = "sf"
vdd = 1.98
temp = 85
params = {ib = 2e-08}

[[spec]]
name = "linear_range_fs_cold_low"
figure = "dc.flat_mv"
min = 40
corners = ["fs_cold_low"]
reason = "a miss of the tests"
unit = "mV"
