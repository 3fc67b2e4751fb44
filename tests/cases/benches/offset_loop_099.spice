* Stand-in with the inputs swapped and an open-loop gain of 0.99, so the positive loop is still stable

.subckt symdiff_ota vdd vss inp inn out nbias
Gout vss out inn inp 0.99n
Rout out vss 1G
.ends
