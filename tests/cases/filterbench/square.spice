* Stand-in with a square term, vout - cm = x + 0.4 x^2 with x = vin - cm

.subckt gmc_lowpass vdd vss vin vout nbias trim0 trim1 trim2 trim3 trim4
Bout vout vss V = v(vdd, vss) / 2 + (v(vin, vss) - v(vdd, vss) / 2) + 0.4 * (v(vin, vss) - v(vdd, vss) / 2) ^ 2
Rref nbias vss 10Meg
.ends
