* Stand-in whose Gm is 10.01 % low at +/-40 mV and 9.76 % low at +/-39.5 mV

.subckt symdiff_ota vdd vss inp inn out nbias
Bout vss out I = 177n * (v(inp,inn) - 0.1001/0.04^2 * v(inp,inn)^3 / 3)
.ends
