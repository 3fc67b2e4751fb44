# gmc_lowpass

`gmc_lowpass` is a second-order gm-C low-pass built from two `symdiff_ota` transconductors and two MiM capacitor arrays, with a Butterworth response (Q = 0.707) and a 1 kHz cutoff at 20 nA of bias. Its cutoff is trimmed once, as a production test would trim it, by a 5-bit array on the bias reference side. After extraction it draws 32.7 to 48.8 nA from vdd, has no peaking and a gain of -0.05 dB at 1 Hz, passes a 100 mVpp input with a total harmonic distortion under 0.2 % at 200 Hz at every corner, and its trimmed cutoff lies within 949.4 to 1043.7 Hz at the seven corners of the specification (the sign-off of commit f27377b, below). Untrimmed, at the trim's nominal code, the cutoff misses its stretch window at three corners. The filter and its trim are sized by the tool (`amiflatgm filter`) from the cell's predicted Gm0. Its layout places two copies of the cell's own layout above a 6 by 6 array of MiM units and the trim array, its units matched, below them. It is signed off after extraction, with DRC and LVS clean, and its area is 55047 um2 (a bounding box of 194.58 um by 282.90 um as the GDS holds it).

x1 drives n1 from vin and vout, and x2 drives vout from n1 and vout. C1 loads n1 and C2 loads vout, both with their bottom plates on vss. The transfer function is 1 / (1 + s C1/Gm + s^2 C1 C2/Gm^2), so f0 = Gm / (2 pi sqrt(C1 C2)) and Q = sqrt(C2/C1).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground, and the bottom plate of every capacitor |
| vin | input | signal around the common mode vdd/2 |
| vout | output | low-passed signal on C2's top plate; every figure is for vout unloaded, and a load adds to C2, so buffer vout |
| nbias | input | the bias reference current; inside, the trim array's diode line and the tail gate line of both cells |
| trim0 to trim4 | input | static trim code, bit k on trimk, each tied to vdd (on) or vss (off); trim4 is the most significant |

## Operating conditions

| Condition | Value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| bias | a reference current of 17.0 nA at 27 C into nbias, proportional to absolute temperature |
| trim code | found once at 27 C and 1.8 V, 0 to 31, nominal 15 |
| input | around vdd/2, 100 mVpp for the distortion figure |

You feed `nbias` with the reference current and nothing else: the block holds its own diode, the trim array (design review DR19), so no bias device is placed outside it and nothing of the trim is drawn from vdd. The tails of both cells mirror the array, so each carries the reference times 2.37842 (the tail's current over one unit's, from the operating-point table) over the array's width in units at the code. At the nominal code 15 that is 0.99867 of Ib/2 = 10 nA. The testbenches make the reference proportional to absolute temperature, 17.0 nA (T + 273.15)/300.15, so that Gm follows kappa alone and not 1/T. This stands in for the bias generator that a later design will provide. The cutoff is proportional to the tail current, so the code scales the cutoff: from 0.8009 of its nominal-bias value at code 31 to 1.3478 at code 0, in steps of at most 3.28 %. The current falls as the code rises, except from code 15 to 16, where it rises a little, because bits 0 to 3 together outweigh bit 4 (the weights below). The trim search tries every code, so it needs no monotonic order.

## Sizing

| Item | Value |
|---|---|
| Gm0 of the cell at tt and 27 C | 179.14 nS (the cell's parameter file) |
| C1, C2 | 40.33 pF and 20.16 pF |
| capacitor units | 24 for C1 and 12 for C2, each `sky130_fd_pr__cap_mim_m3_1` of 28.83 um by 28.83 um, 1.6797 pF |
| realised f0 and Q | 1000.20 Hz and 0.70711 |

These are the committed `cells/gmc_lowpass/gmc_lowpass.params`, which `bin/amiflatgm filter` writes, with the trim array below.

| Trim item | Value |
|---|---|
| unit | nfet W = 1 um, L = 20 um, diode-connected, the tail's width |
| fixed units | 3, always on |
| bits | 5; bit k is a stack of 2^(4-k) units in series behind an nfet switch of W = 1 um, L = 0.15 um, whose gate is trimk |
| weights of the bits against a unit | 0.07492, 0.14735, 0.28549, 0.54096, 1 (from the operating-point table at tt and 27 C) |
| reference | 17.0 nA at 27 C, proportional to absolute temperature |
| range of the bias against nominal | 0.8009 (code 31) to 1.3478 (code 0), against the 0.8364 to 1.2579 that the predicted spread, the extracted wiring's 5.1 % and 3 % each way for the weights ask for |
| greatest step | 3.28 % of Ib, under the tool's 4 % |
| nominal code | 15, 0.99867 of Ib |

| Corner | Predicted untrimmed f0 (Hz) | Bias trim to 1 kHz | Predicted code | Predicted trimmed f0 (Hz) |
|---|---|---|---|---|
| tt | 1000.20 | 0.9998 | 15 | 998.87 |
| ss_cold | 968.38 | 1.0327 | 15 | 967.09 |
| ss_hot | 1020.58 | 0.9798 | 15 | 1019.22 |
| ff_cold | 973.77 | 1.0269 | 15 | 972.47 |
| ff_hot | 1025.43 | 0.9752 | 15 | 1024.06 |
| ss_cold_caphigh | 862.83 | 1.1590 | 9 | 964.83 |
| ff_hot_caplow | 1159.76 | 0.8623 | 25 | 1015.90 |

## Layout

![Layout of gmc_lowpass](gmc_lowpass_layout.png)

The two cells sit side by side above the capacitor array, x1 on the left and x2 on the right, each with its own guard rings, and a closed p+ ring on vss surrounds the whole block. Every row of the array reads C1 C1 C2 C2 C1 C1, so the 12 units of C2 fill the two middle columns and C1 and C2 share their centroid at the centre of the array, which holds their ratio, and so Q, under a linear gradient. Every bottom plate lies on one m3 sheet on vss, so its parasitic does not load n1 or vout. The top plates are strapped on m4 by column.

The trim array lies below the capacitors, drawn from the netlist by `layout/trim.tcl`, and its units are matched like the cell's pair. Its 11 rows are centred on the block's centre line. Each bit's rows above the middle row are mirrored below it, so that bits 0 to 3 (16, 8, 4 and 2 units) share one centroid at the array's centre; the middle row holds the three fixed units with bit 4's single unit among them, 3.53 um and 10.59 um off that centroid, since a row of four has no unit on its centre line. Each bit is one chain of units in series that starts at nbias on its outermost upper row and snakes through its rows, each turn on an m3 track in a channel beside the rows, and ends at the right of its outermost lower row in its switch. Every row ends on either side in a dummy unit whose gate, drain and source lie on the p+ tap strip under the row, and a row with a switch ends in a switch-sized dummy. Each row's gates sit on one m1 line that meets the m2 nbias spine at its left, and each switch's gate rises to an m3 trim line that runs down to the block's bottom edge, where its pin lies. `make check-layout` checks the array's ring, its rows' dummies and both centroids. Its 66 devices (34 units, 5 switches and 27 dummies) span 129.4 um by 46.9 um, and with its channels, trim lines and vss spine about 141.5 um by 49.5 um, some 7000 um2 or an eighth of the block (read off the GDS of the sign-off run of commit f27377b with KLayout).

The picture was drawn by `make filter-plots` (`doc/plots/layout_png.py` with KLayout) from the GDS of the sign-off run of commit f27377b.

| Port | Layer |
|---|---|
| vdd | m1, the bar above the cells |
| vss | m1, the bar below the cells |
| vin | m4, left edge |
| vout | m4, between the cells |
| nbias | m2, the bias line below the cells |
| trim0 to trim4 | m3, at the bottom edge, right of the array, trim0 leftmost |

`make lef` writes the LEF abstract `build/lef/gmc_lowpass.lef` from the GDS with Magic, for placing the filter in a digital floor plan. It is a block of 194.59 um by 282.91 um, a little larger than the drawn 194.58 um by 282.90 um because the wells are taken in. Each pin lies on its port's metal as the table gives it, and everything else on li1 and m1 to m4 is under an obstruction. Signoff's lef check passed the abstract, and the cell's beside it, in the sign-off run of commit f27377b (size, 10 pins on their own nets, no metal outside a pin or an obstruction).

## Performance after extraction

These figures come from `signoff run signoff/gmc_lowpass.toml` on a fresh clone of commit f27377b with `../shared` beside it, after `make layout lef check-layout benches fits point early views scheme-views filter-views`, read from its `build/signoff/gmc_lowpass/spec/values.csv` and, for the codes, from the trim bench's logs beside it. DRC, LVS (89 devices and 10 ports; the dummies, whose terminals are all on vss, are not counted), extraction and the lef check passed, and the verdict was SIGNOFF PASS. Before the trim array's units were placed for matching, the CI run of commit 7880e92 gave the same codes, supply currents and THD to the digits given here, and cutoffs within 0.02 Hz. The binding rows are the first five of the table below, and the two cutoffs and the THD are stretch rows, which gate nothing. The untrimmed rows are measured at the nominal code 15; the trimmed cutoff at the code that the trim bench finds at 27 C and 1.8 V and then holds at the corner.

| Row | Limit | Worst | Status |
|---|---|---|---|
| passband_gain | -0.5 to +0.5 dB | -0.0503 dB at ss_hot | met |
| peaking | at most 0.5 dB | 1.2e-05 dB at ss_cold | met |
| supply_current | at most 60 nA | 48.79 nA at ff_hot and ff_hot_caplow | met |
| bias_delivered | at least 30 nA | 32.66 nA at ss_cold and ss_cold_caphigh | met |
| output_offset | -5 to +5 mV | -1.147 mV at ss_cold and ss_cold_caphigh | met |
| cutoff | 900 to 1100 Hz, stretch | 794.05 Hz at ss_cold_caphigh | missed at ss_cold, ss_cold_caphigh and ff_hot_caplow |
| cutoff_trimmed | 900 to 1100 Hz, stretch | 1043.72 Hz at ff_hot | met at every corner |
| thd | at most 1 %, stretch | 0.183 % at ss_cold_caphigh | met |

| Corner | Gain at 1 Hz (dB) | Peaking (dB) | Supply current (nA) | Margin to 30 to 60 nA | Untrimmed fc (Hz) | Margin to 900 to 1100 Hz | Code | Trimmed fc (Hz) | Margin | THD (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -0.0491 | 5.0e-06 | 39.95 | +9.95 | 943.16 | +43.2 | 12 | 995.83 | +95.8 | 0.119 |
| ss_cold | -0.0499 | 1.2e-05 | 32.66 | +2.66 | 887.14 | -12.9 | 11 | 951.49 | +51.5 | 0.161 |
| ss_hot | -0.0503 | 2.7e-07 | 47.64 | +12.36 | 951.40 | +51.4 | 11 | 1021.83 | +78.2 | 0.114 |
| ff_cold | -0.0489 | 9.5e-06 | 33.81 | +3.81 | 930.17 | +30.2 | 12 | 981.38 | +81.4 | 0.126 |
| ff_hot | -0.0498 | 1.3e-07 | 48.79 | +11.21 | 988.78 | +88.8 | 12 | 1043.72 | +56.3 | 0.093 |
| ss_cold_caphigh | -0.0499 | 4.2e-07 | 32.66 | +2.66 | 794.05 | -105.9 | 5 | 949.40 | +49.4 | 0.183 |
| ff_hot_caplow | -0.0498 | 1.2e-05 | 48.79 | +11.21 | 1112.21 | -12.2 | 21 | 1036.70 | +63.3 | 0.082 |

The supply current is the current into the block's vdd pin with vin at vdd/2. The reference current flows into the trim array, which is tied to vss, so none of it is counted. Each cell's tails carry 0.99867 of Ib/2 at the nominal code, so the block should draw about 2 Ib (T + 273.15)/300.15 times 0.99867: 40.0 nA at 27 C, 33.7 nA at -20 C and 47.7 nA at 85 C. The run gave 39.95 nA, 32.66 to 33.81 nA and 47.64 to 48.79 nA. The bias_delivered row holds the same figure from below, so that an open cell, which leaves the block with about one cell's current, is seen: with one cell's tail open the op bench reads 29.92 nA at tt and 24.45 nA at ss_cold on the schematic (`filterbench-op-tail-1`). The margin of a figure is the distance to the nearer edge of its window, negative outside it. The gain at 1 Hz is -0.05 dB at every corner because each cell's gain is finite.

The output offset is vout less vin in the op bench, with vin at vdd/2. Its row was added with the design review's finding DR31, after a random draw of reconnections left an input unit of x1 gated from its other source node, and a diffusor unit of x2 tied to n1, passing every other row with -11.4 and -12.6 mV of offset at tt after extraction (the design review's own runs). On the schematic at tt the two give -11.37 and -12.65 mV (`review-DR31-1` and `-2` in the CI run of commit e731f2f). Its figures come from `signoff run signoff/gmc_lowpass.toml --only drc,lvs,pex,spec` on a fresh clone of commit 5ff28f3: -0.121 mV at tt, -1.147 mV at ss_cold and ss_cold_caphigh, -0.120 mV at ss_hot, -0.041 mV at ff_cold and +1.027 mV at ff_hot and ff_hot_caplow. The capacitor corners read as their transistor corners, because the capacitors carry no current at DC.

The untrimmed cutoff spans 794.05 to 1112.21 Hz after extraction. It misses the window at ss_cold, ss_cold_caphigh and ff_hot_caplow, which `signoff/pending` lists as `amiflatgm:filter:cutoff:ss_cold`, `:ss_cold_caphigh` and `:ff_hot_caplow`. That row is out of reach by analysis: the MiM corners alone move a unit's capacitance by a ratio of 1.269, more than the window's 1.222, and three recorded attempts at it missed (design review P7). The specification marks the row `out_of_reach` with the three records, so these rows may stand at a release with their figures. The extracted cutoff lies 4.1 to 5.1 % below the schematic's at every corner, because Magic extracts the m4 over each top plate as wiring capacitance to the bottom plate, which the tool's sizing does not allow for; the trim's range takes it in.

The trim finds codes 5 to 21 and brings every corner to 949.40 to 1043.72 Hz, at least 49.4 Hz inside the window. The codes lie 3 to 4 under the tool's predictions (15, and 9 and 25 at the capacitor corners), since the extracted cutoff is lower than the tool predicts and a lower code gives more current. A corner's trimmed cutoff stays off 1 kHz for two reasons: the code is found at 27 C and 1.8 V and the corner then moves with its temperature and supply (ss_hot's code 11 gives 1001.64 Hz in the search at 27 C and 1.8 V, and 1021.83 Hz held at 85 C and 1.62 V), and the code is whole, with steps of up to 3.28 %.

![Gain from vin to vout at tt and the two capacitor corners, untrimmed](gmc_lowpass_bode.png)

![Gain from vin to vout, trimmed and held, at the three corners where the untrimmed cutoff misses](gmc_lowpass_bode_trimmed.png)

Both Bode plots were drawn by `make filter-plots` (`doc/plots/bode.tcl` with gnuplot) from the filter's sign-off run of commit f27377b: the first from the ac bench's runs at the nominal code, the second from the response that the trim bench writes at the code it holds. The response falls at 40 dB a decade past the cutoff with no peaking. Between 20 and 28 kHz it reaches a notch of about -70 dB, and above it settles near -57 dB. The stop band was not characterised further.

## Corner crossings

The filter was also run at 14 crossings: the cell's ten, and ff at 85 C with the MiM capacitors high and ss at -20 C with them low, at 1.62 and 1.98 V. `make crossings JOBS=4` on commit 3a1fef8 ran the ac, thd, op and trim benches there on the extracted filter with the matched trim array. `make crossings JOBS=5` on commit 330c176 ran them again with the output_offset row and gave the same figures for every other row. Every binding row holds at every crossing. The trimmed cutoff meets its window at every crossing, and the untrimmed cutoff misses at three crossings, which `signoff/pending` lists.

| Row | Limit | Worst over the 14 crossings | Where |
|---|---|---|---|
| passband_gain | -0.5 to +0.5 dB | -0.0541 dB | sf, -20 C, 1.62 V |
| peaking | at most 0.5 dB | 5.9e-05 dB | ss, -20 C, 1.98 V, capacitors low |
| supply_current | at most 60 nA | 49.00 nA | sf, 85 C, 1.98 V |
| bias_delivered | at least 30 nA | 32.46 nA | fs, -20 C, 1.62 V |
| output_offset | -5 to +5 mV | -1.379 mV | sf, -20 C, 1.62 V |
| cutoff | 900 to 1100 Hz, stretch | 867.59 Hz | ff, 85 C, 1.62 V, capacitors high |
| cutoff_trimmed | 900 to 1100 Hz, stretch | 945.97 Hz | fs, -20 C, 1.62 V |
| thd | at most 1 %, stretch | 0.162 % | fs, -20 C, 1.62 V |

| Crossing | Setting | Gain at 1 Hz (dB) | Peaking (dB) | Supply current (nA) | Untrimmed fc (Hz) | Code | Trimmed fc (Hz) | THD (%) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_high | ss, -20 C, 1.98 V | -0.0461 | 1.9e-05 | 33.28 | 908.58 | 11 | 974.26 | 0.135 |
| ff_hot_low | ff, 85 C, 1.62 V | -0.0533 | 0 | 48.20 | 969.24 | 12 | 1023.3 | 0.106 |
| sf_cold_low | sf, -20 C, 1.62 V | -0.0541 | 3.9e-06 | 33.40 | 913.76 | 13 | 946.7 | 0.147 |
| sf_cold_high | sf, -20 C, 1.98 V | -0.0482 | 1.2e-05 | 34.01 | 935.28 | 13 | 968.89 | 0.127 |
| sf_hot_low | sf, 85 C, 1.62 V | -0.0535 | 0 | 48.40 | 973.22 | 13 | 1008.9 | 0.106 |
| sf_hot_high | sf, 85 C, 1.98 V | -0.0490 | 6.3e-07 | 49.00 | 992.57 | 13 | 1028.8 | 0.094 |
| fs_cold_low | fs, -20 C, 1.62 V | -0.0500 | 9.5e-06 | 32.46 | 881.91 (missed) | 11 | 945.97 | 0.162 |
| fs_cold_high | fs, -20 C, 1.98 V | -0.0470 | 1.7e-05 | 33.07 | 903.88 | 11 | 969.32 | 0.134 |
| fs_hot_low | fs, 85 C, 1.62 V | -0.0508 | 1.2e-07 | 47.43 | 947.85 | 11 | 1018.1 | 0.114 |
| fs_hot_high | fs, 85 C, 1.98 V | -0.0480 | 1.5e-06 | 48.03 | 967.15 | 11 | 1038.7 | 0.099 |
| ff_hot_low_caphigh | ff, 85 C, 1.62 V, capacitors high | -0.0533 | 0 | 48.20 | 867.59 (missed) | 6 | 1018.1 | 0.120 |
| ff_hot_high_caphigh | ff, 85 C, 1.98 V, capacitors high | -0.0498 | 0 | 48.79 | 885.02 (missed) | 6 | 1038.2 | 0.105 |
| ss_cold_low_caplow | ss, -20 C, 1.62 V, capacitors low | -0.0499 | 4.5e-05 | 32.66 | 997.94 | 19 | 956.03 | 0.141 |
| ss_cold_high_caplow | ss, -20 C, 1.98 V, capacitors low | -0.0461 | 5.9e-05 | 33.28 | 1022.1 | 19 | 979.28 | 0.118 |

The supply current is also the bias_delivered row's figure, and every crossing meets both, as it meets the gain and peaking rows. Over the crossings the untrimmed cutoff spans 867.59 to 1022.1 Hz and the trimmed one 945.97 to 1038.7 Hz, with codes 6 to 19. The trim mends every crossing that the untrimmed cutoff misses, but the untrimmed row stays out of reach for the reason given above, so its three crossing rows stand with their figures, each limited to its corner in `signoff/crossings/gmc_lowpass.toml`. The report [Corner crossings](crossings.md) gives every figure with its margin, and the block's own corners from the same run.

## Planted faults

The sign-off plants two faults of its own in a copy of the project. `tests/faults/capacitor_swap.patch` swaps C1 and C2 in the netlist, and `make layout` draws the swapped netlist, so C2's 12 units load n1 and C1's 24 units load vout. That gives Q = sqrt(2) at an unchanged f0 and, by hand, a peaking of 20 log10(Q / sqrt(1 - 1/(4 Q^2))) = 3.59 dB. The peaking row must fail. In the sign-off run of commit f27377b it did, with 3.562 to 3.579 dB at the seven corners after extraction, the trim at its nominal code. On the schematic at tt the ac bench gives 3.572 dB, and its half-power point moves out by 1.4133 against the hand sqrt(2) (`tests/filterbench.test` in the CI run of commit 92ff14d).

`tests/faults/input_gate_on_source.patch` gates one input unit of x1 from the cell's other source node s2 instead of vin. It gives x1 a copy of the cell with that unit in the filter's netlist, and `make layout` draws the copy into a GDS of its own for x1 alone, so LVS still matches and x2 keeps the clean cell. The output_offset row must fail. In `signoff run signoff/gmc_lowpass.toml --only faults` on a clone of commit 5ff28f3 it did, with -9.58 to -13.57 mV at the seven corners after extraction, and no other row failed under it.

## Performance on the schematic

These figures come from `signoff sim signoff/gmc_lowpass.toml ac thd op trim --schematic -j 2` on a fresh clone of commit 7880e92 with `../shared` beside it. Both cells are their schematics there, so wiring capacitance is not included. The predicted cutoff and code are the tool's, from the parameter file.

| Corner | Process | Supply (V) | Temperature (C) | Capacitor | Untrimmed fc (Hz) | Predicted fc (Hz) | Code | Predicted code | Trimmed fc (Hz) | Peaking (dB) | THD (%) | Supply current (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical | 988.16 | 1000.20 | 16 | 15 | 999.10 | 0 | 0.113 | 39.95 |
| ss_cold | ss | 1.62 | -20 | typical | 929.47 | 968.38 | 14 | 15 | 945.95 | 0 | 0.153 | 32.66 |
| ss_hot | ss | 1.62 | 85 | typical | 997.08 | 1020.58 | 14 | 15 | 1015.32 | 0 | 0.108 | 47.64 |
| ff_cold | ff | 1.98 | -20 | typical | 974.56 | 973.77 | 15 | 15 | 974.56 | 0 | 0.120 | 33.81 |
| ff_hot | ff | 1.98 | 85 | typical | 1036.26 | 1025.43 | 15 | 15 | 1036.26 | 0 | 0.089 | 48.80 |
| ss_cold_caphigh | ss | 1.62 | -20 | high | 827.77 | 862.83 | 7 | 9 | 950.41 | 0 | 0.175 | 32.66 |
| ff_hot_caplow | ff | 1.98 | 85 | low | 1172.61 | 1159.76 | 25 | 25 | 1034.57 | 0 | 0.078 | 48.80 |

| Row | Limit | Worst | Status |
|---|---|---|---|
| cutoff | 900 to 1100 Hz, stretch | 827.77 Hz at ss_cold_caphigh | missed at ss_cold_caphigh and ff_hot_caplow, gates nothing |
| cutoff_trimmed | 900 to 1100 Hz, stretch | 945.95 Hz at ss_cold | met at every corner, gates nothing |
| thd | below 1 %, stretch | 0.175 % at ss_cold_caphigh | met at every corner, gates nothing |

On the schematic the untrimmed cutoff spans 827.77 to 1172.61 Hz at the nominal code and the trimmed one 945.95 to 1036.30 Hz. The codes found lie within 2 of the tool's predictions, against 3 to 4 after extraction. The tool's predicted untrimmed cutoff reads up to 4.2 % high at the slow corners (ss_cold 968.38 against 929.47 Hz) and up to 1.1 % low at the fast ones, as the cell's Gm0 prediction does. The gain at 1 Hz is -0.049 to -0.050 dB at every corner, from the cells' finite gain. No corner shows any peaking, as a Butterworth response should.

## Measurements

The ac bench applies 1 V of AC on vin from 1 Hz to 100 kHz at 200 points a decade. `fc_hz` is the first frequency 3.01 dB under the gain at 1 Hz, interpolated in log frequency, and `peaking_db` is the greatest gain less the gain at 1 Hz. The thd bench applies a 100 mVpp sine at 200 Hz on vin, lets it settle for 5 periods, and takes harmonics 1 to 9 by a DFT over the next 5 periods. `thd_pct` is the root sum of harmonics 2 to 9 over the first.

Every bench holds the trim pins at the nominal code 15 but the trim bench. The trim bench first reads the corner's supply, common mode and temperature off the circuit, then sets 27 C, 1.8 V and a 0.9 V common mode and runs an ac analysis at each of the 32 codes, changing the code with `alter` on the pins' sources and never with a reset (design review DR21). It keeps the code whose cutoff lies nearest 1 kHz, the lower code on a tie, holds it at the corner's own temperature and supply, and prints `trim_code` and the held `fc_hz`, which the row `cutoff_trimmed` judges. A search that finds no cutoff prints neither.

## Open items

- The untrimmed cutoff misses its stretch window at ss_cold, ss_cold_caphigh and ff_hot_caplow and at three crossings. Three recorded attempts show it out of reach (design review P7), and the specification marks the row `out_of_reach` with their records, so its rows stand in `signoff/pending` with their figures and `make release` accepts them.
