* Stand-in with 3 mV of input offset that lowers the output, and an open-loop gain of 1e9

.subckt symdiff_ota vdd vss inp inn out nbias
Vos inp x 3m
Gout vss out x inn 1m
Rout out vss 1T
.ends
