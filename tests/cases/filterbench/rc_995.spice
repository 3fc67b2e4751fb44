* RC stand-in, 1 Mohm and 160 pF, 994.7 Hz

.subckt gmc_lowpass vdd vss vin vout nbias trim0 trim1 trim2 trim3 trim4
R1 vin vout 1Meg
C1 vout vss 160p
Rref nbias vss 10Meg
.ends
