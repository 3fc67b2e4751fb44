* a model of no known class
.subckt cell a b
XM1 a b b b sky130_fd_pr__special_nfet_latch L=4 W=2 nf=1 m=1
.ends
