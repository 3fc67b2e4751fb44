# Crossing configuration of the crossing report tests whose block has no bench
name = "bare_crossings"

[[corner]]
name = "fs_cold_low"
process = "fs"
vdd = 1.62
temp = -20
