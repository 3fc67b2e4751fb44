* symdiff_ota symmetric-diffusor transconductor

.subckt symdiff_ota vdd vss inp inn out nbias

* input pair, two units each
XM1 d1 inp s1 vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 mult=2 m=2
XM2 out inn s2 vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 mult=2 m=2

* symmetric diffusors, one unit each
XM3 s1 inp s2 vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 mult=1 m=1
XM4 s1 inn s2 vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 mult=1 m=1

* tails from the shared bias
XM5 s1 nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 mult=1 m=1
XM6 s2 nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 mult=1 m=1

* mirror load
XM7 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 mult=1 m=1
XM8 out d1 vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 mult=1 m=1

.ends
