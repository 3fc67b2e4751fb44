* two cells, the second written over continuation lines

.subckt other a b
XM1 a a b b sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
.ends

.SUBCKT pair vdd vss
+ in out
* first device, pins and sizes split over lines
XM1 out in
* a comment inside the card
+ vss vss sky130_fd_pr__nfet_01v8
+ L = 0.5 W = 3.5
+ nf=1 mult=4 m=4
xm2 out out vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=2
.ENDS
