* Stand-in with a constant Gm of 177 nS

.subckt symdiff_ota vdd vss inp inn out nbias
Gout vss out inp inn 177n
.ends
