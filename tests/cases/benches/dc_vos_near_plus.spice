* Stand-in whose output current crosses zero at +10 mV and at -30 mV

.subckt symdiff_ota vdd vss inp inn out nbias
Bout vss out I = 177n * (v(inp,inn) - 10m) * (v(inp,inn) + 30m) / 40m
.ends
