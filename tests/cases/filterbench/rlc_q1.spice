* Series RLC stand-in, f0 1 kHz and Q 1

* L and C set f0 = 1 / (2 pi sqrt(L C)), R sets Q = sqrt(L / C) / R
.subckt gmc_lowpass vdd vss vin vout nbias trim0 trim1 trim2 trim3 trim4
R1 vin mid 1591.549
L1 mid vout 253.3029m
C1 vout vss 100n
Rref nbias vss 10Meg
.ends
