* Stand-in that holds inp with its own source, in a loop with the bench's

.subckt symdiff_ota vdd vss inp inn out nbias
Vhold inp vss 0.5
Gout vss out inp inn 177n
Rout out vss 1G
.ends
