* a capacitor with three pins
.subckt block a b
XC1 a b b sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
.ends
