* Stand-in with a Gm of 177 nS into 1 Gohm, an open-loop gain of 177 (44.96 dB)

.subckt symdiff_ota vdd vss inp inn out nbias
Gout vss out inp inn 177n
Rout out vss 1G
.ends
