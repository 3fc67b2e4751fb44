* Stand-in whose Gm leaves the 10 % band past 30 mV above zero and 50 mV below

.subckt symdiff_ota vdd vss inp inn out nbias
* Gm = G0 (1 - a VDM^2), with a set so that |Gm/G0 - 1| reaches 0.1 at 30.25 and -50.25 mV
Bout vss out I = 177n * (v(inp,inn) - (v(inp,inn) > 0 ? 0.1/0.03025^2 : 0.1/0.05025^2) * v(inp,inn)^3 / 3)
.ends
