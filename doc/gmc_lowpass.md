# gmc_lowpass

`gmc_lowpass` is a second-order gm-C low-pass built from two `symdiff_ota` transconductors and two MiM capacitor arrays, with a Butterworth response (Q = 0.707) and a 1 kHz cutoff at 20 nA of bias. After extraction it draws 32.6 to 48.1 nA from vdd, has no peaking and a gain of -0.05 dB at 1 Hz, and passes a 100 mVpp input with a total harmonic distortion under 0.2 % at every corner (the sign-off in the CI run of commit bbe6033, below). The filter is sized by the tool (`amiflatgm filter`) from the cell's predicted Gm0, and its layout places two copies of the cell's own layout above a 6 by 6 array of MiM units. It is signed off after extraction, with DRC and LVS clean, and its area is 44748 um2 (a bounding box of 193.44 um by 230.78 um as Magic writes it).

x1 drives n1 from vin and vout, and x2 drives vout from n1 and vout. C1 loads n1 and C2 loads vout, both with their bottom plates on vss. The transfer function is 1 / (1 + s C1/Gm + s^2 C1 C2/Gm^2), so f0 = Gm / (2 pi sqrt(C1 C2)) and Q = sqrt(C2/C1).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground, and the bottom plate of every capacitor |
| vin | input | signal around the common mode vdd/2 |
| vout | output | low-passed signal, unity gain at DC |
| nbias | input | tail gate line shared by both cells |

## Operating conditions

| Condition | Value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| bias | Ib/2 = 10 nA at 27 C into the diode on nbias, proportional to absolute temperature |
| input | around vdd/2, 100 mVpp for the distortion figure |

You feed `nbias` from a diode-connected nfet of the cell's tail size (W = 1 um, L = 8 um) that carries Ib/2, as for the cell. The testbenches make that current proportional to absolute temperature, Ib/2 (T + 273.15)/300.15 with Ib = 20 nA, so that Gm follows kappa alone and not 1/T. This stands in for the bias generator that a later design will provide. The cutoff is proportional to Ib, so the trim in the tables below is the ratio of Ib that brings a corner to 1 kHz.

## Sizing

| Item | Value |
|---|---|
| Gm0 of the cell at tt and 27 C | 179.14 nS (the cell's parameter file) |
| C1, C2 | 40.33 pF and 20.16 pF |
| capacitor units | 24 for C1 and 12 for C2, each `sky130_fd_pr__cap_mim_m3_1` of 28.83 um by 28.83 um, 1.6797 pF |
| realised f0 and Q | 1000.20 Hz and 0.70711 |

These are the committed `cells/gmc_lowpass/gmc_lowpass.params`, which `bin/amiflatgm filter` writes.

## Layout

![Layout of gmc_lowpass](gmc_lowpass_layout.png)

The two cells sit side by side above the capacitor array, x1 on the left and x2 on the right, each with its own guard rings, and a closed p+ ring on vss surrounds the whole block. Every row of the array reads C1 C1 C2 C2 C1 C1, so the 12 units of C2 fill the two middle columns and C1 and C2 share their centroid at the centre of the array, which holds their ratio, and so Q, under a linear gradient. Every bottom plate lies on one m3 sheet on vss, so its parasitic does not load n1 or vout. The top plates are strapped on m4 by column. The picture was drawn by `make filter-plots` (`doc/plots/layout_png.py` with KLayout) from the GDS of the CI run of commit 9da7a48.

| Port | Layer |
|---|---|
| vdd | m1, the bar above the cells |
| vss | m1, the bar below the cells |
| vin | m4, left edge |
| vout | m4, between the cells |
| nbias | m2, the bias line below the cells |

`make lef` writes the LEF abstract `build/lef/gmc_lowpass.lef` from the GDS with Magic, for placing the filter in a digital floor plan. It is a block of 193.70 um by 231.04 um, a little larger than the drawn 193.44 um by 230.78 um because the wells are taken in. Each pin lies on its port's metal as the table gives it, and everything else on li1 and m1 to m4 is under an obstruction. Signoff's lef check passed the abstract of commit 81c6a4a, and the cell's beside it, in the `make release` run of that commit (size, 5 pins on their own nets, no metal outside a pin or an obstruction).

## Performance after extraction

These figures come from `signoff run signoff/gmc_lowpass.toml` in the CI run (`.ci/run`) of a fresh clone of commit bbe6033 on 2 cores, read from its `build/signoff/gmc_lowpass/spec/values.csv`. DRC, LVS (52 devices and 5 ports) and extraction passed, and the verdict was SIGNOFF PASS. The binding rows are the first four of the table below, and the cutoff and the THD are stretch rows, which gate nothing.

| Row | Limit | Worst | Status |
|---|---|---|---|
| passband_gain | -0.5 to +0.5 dB | -0.0503 dB at ss_hot | met |
| peaking | at most 0.5 dB | 1.2e-05 dB at ss_cold | met |
| supply_current | at most 60 nA | 48.11 nA at ff_hot and ff_hot_caplow | met |
| bias_delivered | at least 30 nA | 32.59 nA at ss_cold and ss_cold_caphigh | met |
| cutoff | 900 to 1100 Hz, stretch | 792.23 Hz at ss_cold_caphigh | missed at ss_cold and ss_cold_caphigh |
| thd | at most 1 %, stretch | 0.184 % at ss_cold_caphigh | met |

| Corner | Gain at 1 Hz (dB) | Peaking (dB) | Supply current (nA) | Margin to 30 to 60 nA | fc (Hz) | Margin to 900 to 1100 Hz | THD (%) | Trim to 1 kHz |
|---|---|---|---|---|---|---|---|---|
| tt | -0.0491 | 4.9e-06 | 39.58 | +9.58 | 934.71 | +34.7 | 0.121 | 1.0698 |
| ss_cold | -0.0499 | 1.2e-05 | 32.59 | +2.59 | 885.11 | -14.9 | 0.162 | 1.1298 |
| ss_hot | -0.0503 | 2.5e-07 | 47.21 | +12.79 | 943.04 | +43.0 | 0.115 | 1.0604 |
| ff_cold | -0.0489 | 9.4e-06 | 33.49 | +3.49 | 921.76 | +21.8 | 0.127 | 1.0849 |
| ff_hot | -0.0498 | 1.0e-07 | 48.11 | +11.89 | 975.30 | +75.3 | 0.095 | 1.0253 |
| ss_cold_caphigh | -0.0499 | 4.1e-07 | 32.59 | +2.59 | 792.23 | -107.8 | 0.184 | 1.2623 |
| ff_hot_caplow | -0.0498 | 1.1e-05 | 48.11 | +11.89 | 1097.07 | +2.9 | 0.084 | 0.9115 |

The supply current is the current into the block's vdd pin with vin at vdd/2, and the diode of the shared bias is left out. Each cell's tails mirror that diode's Ib/2 one to one, so the block should draw 2 Ib (T + 273.15)/300.15, which is 40.0 nA at 27 C, 33.7 nA at -20 C and 47.7 nA at 85 C. The run gave 39.58 nA, 32.59 to 33.49 nA and 47.21 to 48.11 nA. The bias_delivered row holds the same figure from below, so that an open cell, which leaves the block with about one cell's 16 to 24 nA, is seen. The margin of a figure is the distance to the nearer edge of its window, negative outside it. The gain at 1 Hz is -0.05 dB at every corner because each cell's gain is finite.

The untrimmed cutoff spans 792.2 to 1097.1 Hz after extraction, against the plan's estimate of 837 to 1168 Hz. It misses the window at ss_cold and ss_cold_caphigh, which `signoff/pending` lists as `amiflatgm:filter:cutoff:ss_cold` and `amiflatgm:filter:cutoff:ss_cold_caphigh`. The extracted cutoff lies 4.1 to 5.1 % below the schematic's at every corner, because Magic extracts the m4 over each top plate as about 68 fF of wiring to the bottom plate. All the extracted capacitance on n1 adds up to 1.93 pF and on vout to 1.02 pF in the netlist of the CI run of commit 9da7a48, 4.8 and 5.0 % of C1 and C2, which the tool's sizing does not allow for. A trim of Ib from 0.912 to 1.262 brings every corner to 1 kHz. To come inside the window, ss_cold needs a trim of at least 1.017 and ss_cold_caphigh one of at least 1.136, and the other corners need none.

![Gain from vin to vout at tt and the two capacitor corners](gmc_lowpass_bode.png)

The Bode plot was drawn by `make filter-plots` (`doc/plots/bode.tcl` with gnuplot) from the ac runs of the filter's sign-off in the CI run of commit 9da7a48, whose cutoff figures the run of commit bbe6033 repeated. The response falls at 40 dB a decade past the cutoff with no peaking. Between 20 and 28 kHz it reaches a notch of about -70 dB, and above it settles near -57 dB. The stop band was not characterised further.

## Corner crossings

The filter was also run at 14 crossings: the cell's ten, and ff at 85 C with the MiM capacitors high and ss at -20 C with them low, at 1.62 and 1.98 V. `make crossings JOBS=2` on commit cbab850 ran the ac, thd and op benches there on the extracted filter. Every binding row holds at every crossing, and the cutoff misses its stretch window at three crossings, which `signoff/pending` lists.

| Row | Limit | Worst over the 14 crossings | Where |
|---|---|---|---|
| passband_gain | -0.5 to +0.5 dB | -0.0541 dB | sf, -20 C, 1.62 V |
| peaking | at most 0.5 dB | 5.9e-05 dB | ss, -20 C, 1.98 V, capacitors low |
| supply_current | at most 60 nA | 48.19 nA | sf, 85 C, 1.98 V |
| bias_delivered | at least 30 nA | 32.50 nA | fs, -20 C, 1.62 V |
| cutoff | 900 to 1100 Hz, stretch | 855.99 Hz | ff, 85 C, 1.62 V, capacitors high |
| thd | at most 1 %, stretch | 0.162 % | fs, -20 C, 1.62 V |

| Crossing | fc (Hz) | Margin to 900 to 1100 Hz |
|---|---|---|
| fs, -20 C, 1.62 V | 882.97 | -17.0 |
| ff, 85 C, 1.62 V, capacitors high | 855.99 | -44.0 |
| ff, 85 C, 1.98 V, capacitors high | 872.97 | -27.0 |

The cutoff spans 855.99 to 1019.7 Hz over the crossings. On the schematic, which leaves out all wiring, the same three crossings gave 925.11, 892.06 and 909.74 Hz in the same order (`signoff sim signoff/crossings/gmc_lowpass.toml ac --schematic` at the 14 crossings on commit 0ee6414), so only the first capacitor crossing misses there. Most of the difference is the m4 over each top plate, which Magic counts as overlap to the m3 bottom plate, because the kit's Magic tech file orders the MiM plane after metal4 and the top plate between them shields nothing in the extraction.

The capacitors keep their present size. Over all 21 corners and crossings the cutoff spans 792.2 to 1097.1 Hz, a ratio of 1.385 against the window's 1.222, so no capacitor size meets every corner without the trim. Capacitors about 7 % smaller would centre the spread and bring the three crossings and ss_cold inside, but they would also undo the loss that the extracted m4 over the top plates causes, whose presence in silicon was not checked. The report [Corner crossings](crossings.md) gives every crossing on a line.

## Planted fault

The sign-off plants one fault of its own in a copy of the project. `tests/faults/capacitor_swap.patch` swaps C1 and C2 in the netlist, and `make layout` draws the swapped netlist, so C2's 12 units load n1 and C1's 24 units load vout. That gives Q = sqrt(2) at an unchanged f0 and, by hand, a peaking of 20 log10(Q / sqrt(1 - 1/(4 Q^2))) = 3.59 dB. The peaking row must fail. In the CI run of commit bbe6033 it did, with 3.562 to 3.579 dB at the seven corners after extraction. On the schematic at tt the ac bench gives 3.572 dB, and its half-power point moves out by 1.4133 against the hand sqrt(2) (`tests/filterbench.test` in the CI run of commit 92ff14d).

## Performance on the schematic

These figures come from `signoff sim signoff/gmc_lowpass.toml ac thd --schematic -j 6` on a fresh clone of commit a71ed6f, after `make layout filter-views benches`, before the filter's layout existed. Both cells are their schematics there, so wiring capacitance is not included. The predicted cutoff is the tool's, from the cell's Gm0 at the corner's process and temperature with the bias that follows absolute temperature, and the unit's capacitance at the corner's capacitor corner.

| Corner | Process | Supply (V) | Temperature (C) | Capacitor | fc (Hz) | Predicted fc (Hz) | Peaking (dB) | THD (%) | Trim to 1 kHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical | 979.31 | 1000.2 | 0 | 0.115 | 1.0211 |
| ss_cold | ss | 1.62 | -20 | typical | 927.36 | 968.4 | 0 | 0.153 | 1.0783 |
| ss_hot | ss | 1.62 | 85 | typical | 987.67 | 1020.6 | 0 | 0.109 | 1.0125 |
| ff_cold | ff | 1.98 | -20 | typical | 965.76 | 973.8 | 0 | 0.121 | 1.0355 |
| ff_hot | ff | 1.98 | 85 | typical | 1021.5 | 1025.4 | 0 | 0.090 | 0.9790 |
| ss_cold_caphigh | ss | 1.62 | -20 | high | 825.90 | 862.8 | 0 | 0.175 | 1.2108 |
| ff_hot_caplow | ff | 1.98 | 85 | low | 1155.9 | 1159.8 | 0 | 0.079 | 0.8651 |

| Row | Limit | Worst | Status |
|---|---|---|---|
| cutoff | 900 to 1100 Hz, stretch | 825.90 Hz at ss_cold_caphigh | missed at ss_cold_caphigh and ff_hot_caplow, gates nothing |
| thd | below 1 %, stretch | 0.175 % at ss_cold_caphigh | met at every corner, gates nothing |

The untrimmed cutoff spans 825.9 to 1155.9 Hz, against the plan's estimate of 837 to 1168 Hz and the tool's prediction of 862.8 to 1159.8 Hz. Only the two capacitor corners leave the 900 to 1100 Hz window. A trim of Ib from 0.865 to 1.211 brings every corner to 1 kHz. To come inside the window, ss_cold_caphigh needs a trim of at least 1.090 and ff_hot_caplow one of at most 0.952, and the other five corners need none. The tool's prediction reads 0.3 to 4.5 % high, as the cell's Gm0 prediction does (gm_vs_tool was -2.2 % at tt in the cell's sign-off of commit 8221f15). The gain at 1 Hz is -0.049 dB at every corner, from the cells' finite gain. No corner shows any peaking, as a Butterworth response should.

## Measurements

The ac bench applies 1 V of AC on vin from 1 Hz to 100 kHz at 200 points a decade. `fc_hz` is the first frequency 3.01 dB under the gain at 1 Hz, interpolated in log frequency, and `peaking_db` is the greatest gain less the gain at 1 Hz. The thd bench applies a 100 mVpp sine at 200 Hz on vin, lets it settle for 5 periods, and takes harmonics 1 to 9 by a DFT over the next 5 periods. `thd_pct` is the root sum of harmonics 2 to 9 over the first.
