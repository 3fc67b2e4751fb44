* Stand-in whose output current crosses zero at 100.25 mV, just past the sweep's end

.subckt symdiff_ota vdd vss inp inn out nbias
Bout vss out I = 177n * (v(inp,inn) - 100.25m)
.ends
