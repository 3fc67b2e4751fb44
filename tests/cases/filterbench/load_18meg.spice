* Supply stand-in, 18 Mohm from vdd to vss (100 nA at 1.8 V) and 50 Mohm from nbias to vss

.subckt gmc_lowpass vdd vss vin vout nbias trim0 trim1 trim2 trim3 trim4
R1 vdd vss 18Meg
R2 nbias vss 50Meg
R3 vin vout 1Meg
C1 vout vss 160p
.ends
