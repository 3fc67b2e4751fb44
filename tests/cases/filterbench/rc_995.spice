* RC stand-in, 1 Mohm and 160 pF, 994.7 Hz

.subckt gmc_lowpass vdd vss vin vout nbias
R1 vin vout 1Meg
C1 vout vss 160p
.ends
