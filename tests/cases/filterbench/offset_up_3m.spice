* Offset stand-in, vout held 3 mV above vin by a source in series, and 18 Mohm from vdd to vss

.subckt gmc_lowpass vdd vss vin vout nbias trim0 trim1 trim2 trim3 trim4
R1 vdd vss 18Meg
Rref nbias vss 10Meg
Vshift vout vin 3m
R2 vout vss 1Meg
.ends
