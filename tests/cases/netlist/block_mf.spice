* a capacitor multiplied by MF
.subckt block a b
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=2 m=1
.ends
