* Stand-in whose output current crosses zero 3 mV below zero input

.subckt symdiff_ota vdd vss inp inn out nbias
Bout vss out I = 177n * (v(inp,inn) + 3m)
.ends
