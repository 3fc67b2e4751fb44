* nfet_01v8 unit device, gate swept in weak inversion
.param w_unit=2 l_unit=4 vdd=1.8

* source and bulk at the rail, drain in saturation
Vs rail source 0
Vb rail bulk 0
Vg gate rail 0
Vd drain rail {vdd/2}
Vrail rail 0 0
XM1 drain gate source bulk sky130_fd_pr__nfet_01v8 W={w_unit} L={l_unit} nf=1 mult=1 m=1

.control
* run on one thread
set num_threads=1

* Lower gmin so that the simulator's own conductance, about 1 pA at the
* drain, does not set the leakage floor of the fit.
option gmin=1e-15

* sweep the gate from below the rail into strong inversion
dc Vg -0.3 1.8 0.005

* drain current and the bulk current that bounds the fit from below
let id = -i(vd)
let ib = -i(vb)
set wr_singlescale
set wr_vecnames
wrdata sweep.txt id ib
.endc

.end
