* Stand-in that defines another block, so the bench's gmc_lowpass is missing

.subckt gmc_other vdd vss vin vout nbias trim0 trim1 trim2 trim3 trim4
R1 vin vout 1Meg
Rref nbias vss 10Meg
.ends
