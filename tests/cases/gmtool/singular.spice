* Stand-in that holds its output with its own source, in a loop with the bench's

.subckt symdiff_ota vdd vss inp inn out nbias
Vhold out vss 0.5
.ends
