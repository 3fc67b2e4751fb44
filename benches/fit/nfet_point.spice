* nfet_01v8 fit device at the cell's operating point, with the cell's tail and load
* The run deck sets vdd before it includes this file; the gate sits at vdd/2.
.param w_unit=2 l_unit=4 tail_w=1 tail_l=8 load_w=5 load_l=8 id_tail=10n id_load=10n
.param vcm={vdd/2}
.csparam vcm={vdd/2} id_unit=5n id_tail=10n id_load=10n

* bulk at the rail, gate and drain at the common mode, source swept
Vs source 0 0
Vg gate 0 {vcm}
Vd drain 0 {vcm}
XM1 drain gate source 0 sky130_fd_pr__nfet_01v8 W={w_unit} L={l_unit} nf=1 mult=1 m=1

* a tail as the cell's, mirrored from a diode at its share of Ib, its drain held apart
Iref 0 ref {id_tail}
XMref ref ref 0 0 sky130_fd_pr__nfet_01v8 W={tail_w} L={tail_l} nf=1 mult=1 m=1
Vt tail 0 0
XMt tail ref 0 0 sky130_fd_pr__nfet_01v8 W={tail_w} L={tail_l} nf=1 mult=1 m=1

* the filter trim array's unit and its series stacks, gates on the tail's reference and
* drains held at that gate, as each diode-connected branch of the array has them
.param trim_w=1 trim_l=20
.subckt trim1 d g s
XM d g s 0 sky130_fd_pr__nfet_01v8 W={trim_w} L={trim_l} nf=1 mult=1 m=1
.ends
.subckt trim2 d g s
Xa d g m trim1
Xb m g s trim1
.ends
.subckt trim4 d g s
Xa d g m trim2
Xb m g s trim2
.ends
.subckt trim8 d g s
Xa d g m trim4
Xb m g s trim4
.ends
.subckt trim16 d g s
Xa d g m trim8
Xb m g s trim8
.ends
Ecopy held 0 ref 0 1
Vk1 held k1 0
Xk1 k1 ref 0 trim1
Vk2 held k2 0
Xk2 k2 ref 0 trim2
Vk4 held k4 0
Xk4 k4 ref 0 trim4
Vk8 held k8 0
Xk8 k8 ref 0 trim8
Vk16 held k16 0
Xk16 k16 ref 0 trim16

* a diode-connected load as the cell's, at its share of Ib from the supply
Vdd supply 0 {vdd}
Iload load 0 {id_load}
XMl load load supply supply sky130_fd_pr__pfet_01v8 W={load_w} L={load_l} nf=1 mult=1 m=1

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

* tail current with its drain at the source, over its share
alter Vg dc = $top
alter Vd dc = $top
alter Vt dc = $vs
op
let tail_ratio = -i(vt) / const.id_tail
print tail_ratio

* the load's drain, and the device's current with its drain there over that at vdd/2
let load_v = v(load)
set load = $&load_v
print load_v
alter Vd dc = $load
op
let drain_ratio = -i(vd) / $isat
print drain_ratio

* the trim unit over the tail's share, and each stack over one unit
let unit_ratio = i(vk1) / const.id_tail
let stack_2 = i(vk2) / i(vk1)
let stack_4 = i(vk4) / i(vk1)
let stack_8 = i(vk8) / i(vk1)
let stack_16 = i(vk16) / i(vk1)
print unit_ratio stack_2 stack_4 stack_8 stack_16
.endc
