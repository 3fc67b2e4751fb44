* nfet_01v8 fit device at the cell's operating point
.param w_unit=2 l_unit=4 vcm=0.9
.csparam vcm=0.9 id_unit=5n

* bulk at the rail, gate and drain at the common mode, source swept
Vs source 0 0
Vg gate 0 {vcm}
Vd drain 0 {vcm}
XM1 drain gate source 0 sky130_fd_pr__nfet_01v8 W={w_unit} L={l_unit} nf=1 mult=1 m=1

.control
* run on one thread
set num_threads=1
option gmin=1e-15

* raise the source until the device carries its share of the tail current
set top = $&vcm
dc Vs 0 $top 2m
let id = -i(vd)
let share = const.id_unit
set share = $&share
meas dc vs_v when id=$share fall=1
set vs = $&vs_v

* source coefficient from a 10 mV source step
let low = vs_v - 0.005
let high = vs_v + 0.005
set low = $&low
set high = $&high
dc Vs $low $high 5m
let id = -i(vd)
let source_slope = -(ln(id[2]) - ln(id[0])) / 0.01
print source_slope

* gate coefficient from a 10 mV gate step at that source
alter Vs dc = $vs
let low = const.vcm - 0.005
let high = const.vcm + 0.005
set low = $&low
set high = $&high
dc Vg $low $high 5m
let id = -i(vd)
let gate_slope = (ln(id[2]) - ln(id[0])) / 0.01
let isat = id[1]
set isat = $&isat
print gate_slope isat

* channel conductance with the drain at the source, over the saturated current
let low = $vs - 0.0005
let high = $vs + 0.0005
set low = $&low
set high = $&high
alter Vg dc = $top
dc Vd $low $high 0.5m
let id = -i(vd)
let channel_ratio = (id[2] - id[0]) / 0.001 / $isat
print channel_ratio
echo "source_v = $vs"
.endc
