* Stand-in with swapped inputs, a Gm of -177 nS

.subckt symdiff_ota vdd vss inp inn out nbias
Gout vss out inn inp 177n
.ends
