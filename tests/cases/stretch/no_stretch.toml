# Stand-in filter configuration whose only row is binding
name = "gmc_lowpass"
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "peaking"
figure = "ac.peaking_db"
max = 0.5
unit = "dB"
