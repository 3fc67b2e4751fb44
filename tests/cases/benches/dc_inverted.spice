* Stand-in with the inputs swapped, so the output current falls as inp rises

.subckt symdiff_ota vdd vss inp inn out nbias
Gout vss out inn inp 177n
.ends
