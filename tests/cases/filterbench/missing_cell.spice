* Stand-in that defines another block, so the bench's gmc_lowpass is missing

.subckt gmc_other vdd vss vin vout nbias
R1 vin vout 1Meg
.ends
