* Stand-in pushing 5 nA back into vdd

.subckt symdiff_ota vdd vss inp inn out nbias
Iback vss vdd 5n
.ends
