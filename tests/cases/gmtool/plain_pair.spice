* Stand-in plain pair, IDM = Ib tanh(kappa VDM / (2 Ut))

.subckt symdiff_ota vdd vss inp inn out nbias
* fixed Ut and kappa, so the hand value does not depend on the temperature
.param ib_pair=20n kappa_pair=0.7 ut_pair=0.025865
Bout vss out I = ib_pair * tanh(kappa_pair * v(inp,inn) / (2 * ut_pair))
.ends
