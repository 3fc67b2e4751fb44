* Stand-in with a cubic term, vout - cm = x - 16 x^3 with x = vin - cm

.subckt gmc_lowpass vdd vss vin vout nbias trim0 trim1 trim2 trim3 trim4
Bout vout vss V = v(vdd, vss) / 2 + (v(vin, vss) - v(vdd, vss) / 2) - 16 * (v(vin, vss) - v(vdd, vss) / 2) ^ 3
Rref nbias vss 10Meg
.ends
