* a W written with a unit suffix
.subckt cell a b
XM1 a b b b sky130_fd_pr__nfet_01v8 L=4 W=2u nf=1 m=1
.ends
