* Stand-in with the inputs swapped and an open-loop gain of 1.01, so the positive loop is regenerative

.subckt symdiff_ota vdd vss inp inn out nbias
Gout vss out inn inp 1.01n
Rout out vss 1G
.ends
