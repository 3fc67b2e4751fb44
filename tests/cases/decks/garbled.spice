* Plain pair deck cut short
.param ut=25.7m kappa=0.7 i0=1f
X1 dp inp s weak_nmos ratio=
Itail s 0 {ib
.control
dc Vdm -30m 30m
