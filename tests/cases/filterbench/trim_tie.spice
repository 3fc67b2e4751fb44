* Trim stand-in: a first-order low-pass of 1000 Hz times 1 + 0.01 * abs(v(code, vss) - 10.5) / 0.5, so codes 10 and 11 lie equally near 1 kHz, at 1010 Hz
* The code is read off the pins, each on when over 0.9 V.

.subckt gmc_lowpass vdd vss vin vout nbias trim0 trim1 trim2 trim3 trim4
Rref nbias vss 10Meg
Bcode code vss V = (v(trim0, vss) > 0.9 ? 1 : 0) + (v(trim1, vss) > 0.9 ? 2 : 0) + (v(trim2, vss) > 0.9 ? 4 : 0) + (v(trim3, vss) > 0.9 ? 8 : 0) + (v(trim4, vss) > 0.9 ? 16 : 0)
Bg vin vout I = 6.283185307e-7 * (1 + 0.01 * abs(v(code, vss) - 10.5) / 0.5) * v(vin, vout)
C1 vout vss 100p
.ends
