* Stand-in whose output current crosses zero at 99.75 mV, just inside the sweep's end

.subckt symdiff_ota vdd vss inp inn out nbias
Bout vss out I = 177n * (v(inp,inn) - 99.75m)
.ends
