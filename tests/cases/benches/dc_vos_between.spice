* Stand-in whose output current crosses zero at 0.2 mV, between two points of the sweep

.subckt symdiff_ota vdd vss inp inn out nbias
Bout vss out I = 177n * (v(inp,inn) - 0.2m)
.ends
