* Stand-in drawing 20 nA from vdd through 90 Mohm at 1.8 V

.subckt symdiff_ota vdd vss inp inn out nbias
Rload vdd vss 90meg
.ends
