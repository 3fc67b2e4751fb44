# Stand-in cell configuration, a block with no own rows for its stretch rows
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -20

[[spec]]
name = "peaking"
figure = "ac.peaking_db"
max = 0.5
unit = "dB"

[[spec]]
name = "cutoff"
figure = "ac.fc_hz"
min = 900
max = 1100
stretch = true
unit = "Hz"

[[spec]]
name = "thd"
figure = "thd.thd_pct"
max = 1
stretch = true
unit = "%"

[[spec]]
name = "cutoff_trimmed"
figure = "trim.fc_hz"
min = 900
max = 1100
stretch = true
unit = "Hz"
