* Stand-in with the inputs swapped, so the follower's loop is positive and it would latch

.subckt symdiff_ota vdd vss inp inn out nbias
Vos inp x 3m
Gout vss out inn x 1m
Rout out vss 1T
.ends
