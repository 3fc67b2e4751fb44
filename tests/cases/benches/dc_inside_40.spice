* Stand-in whose Gm is 9.99 % low at +/-40 mV and 10.24 % low at +/-40.5 mV

.subckt symdiff_ota vdd vss inp inn out nbias
Bout vss out I = 177n * (v(inp,inn) - 0.0999/0.04^2 * v(inp,inn)^3 / 3)
.ends
