* RC stand-in, 1 kohm and 16 pF, 9.95 MHz, past the end of the sweep

.subckt gmc_lowpass vdd vss vin vout nbias trim0 trim1 trim2 trim3 trim4
R1 vin vout 1k
C1 vout vss 16p
Rref nbias vss 10Meg
.ends
