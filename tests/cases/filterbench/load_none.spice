* Supply stand-in that draws nothing from vdd and the whole bias from nbias

.subckt gmc_lowpass vdd vss vin vout nbias trim0 trim1 trim2 trim3 trim4
R1 vdd vss 1T
R2 nbias vss 1Meg
R3 vin vout 1Meg
.ends
