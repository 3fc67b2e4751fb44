* RC stand-in of 994.7 Hz behind a gain of one half about mid-supply

.subckt gmc_lowpass vdd vss vin vout nbias trim0 trim1 trim2 trim3 trim4
Bhalf half vss V = v(vdd, vss) / 2 + 0.5 * (v(vin, vss) - v(vdd, vss) / 2)
R1 half vout 1Meg
C1 vout vss 160p
Rref nbias vss 10Meg
.ends
