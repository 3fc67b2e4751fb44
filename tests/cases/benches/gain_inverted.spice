* Stand-in with the inputs swapped, a gain of 177 from inn to out

.subckt symdiff_ota vdd vss inp inn out nbias
Gout vss out inn inp 177n
Rout out vss 1G
.ends
