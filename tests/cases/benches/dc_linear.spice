* Stand-in with a constant Gm of 177 nS over the whole sweep

.subckt symdiff_ota vdd vss inp inn out nbias
Gout vss out inp inn 177n
.ends
