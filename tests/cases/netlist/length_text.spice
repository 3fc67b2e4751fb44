* a transistor whose L is not a number
.subckt cell a b
XM1 a b b b sky130_fd_pr__nfet_01v8 L=four W=2 nf=1 m=1
.ends
