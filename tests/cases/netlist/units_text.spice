* a unit count written in hexadecimal
.subckt cell a b
XM1 a b b b sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 m=0x2
.ends
