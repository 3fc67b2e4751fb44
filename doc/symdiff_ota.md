# symdiff_ota

`symdiff_ota` is a subthreshold operational transconductance amplifier whose transconductance stays flat over a wide differential input. It is the symmetric-diffusor transconductor of "Linearized Differential Transconductors in Subthreshold CMOS" (Furth and Andreou): an NMOS input pair with two diffusor devices between its source nodes, one gated by each input, and a PMOS mirror that turns the two drain currents into one output current. At the ratio m = 0.5 of diffusor to input width, the second derivative of Gm at zero input vanishes, so Gm stays within 10 % of its zero-input value out to +/-45.5 mV at the narrowest corner. The sizing tool gives a plain pair +/-21 mV at the same 10 % band and the narrowest fitted corner (`bin/amiflatgm topology --target 40` on commit ad0919e). The cell is meant for gm-C filters and integrators that run from tens of nanoamps.

The cell is drawn by the sizing tool (`amiflatgm size`), so its sizes follow from the specification's inputs and not from hand tuning. Every figure below is for the extracted layout.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground, also the substrate and the p+ guard ring |
| inp | input | non-inverting input |
| inn | input | inverting input |
| out | output | output current, sourced into out when inp lies above inn |
| nbias | input | gate of both tails, from a shared bias |

## Operating conditions

| Condition | Value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| bias current Ib | 20 nA, half in each tail |
| input common mode | vdd/2 |
| output voltage | near vdd/2, set by the load |

The cell holds no bias reference. You feed `nbias` from a diode-connected nfet of the tail size (W = 1 um, L = 8 um) that carries Ib/2, and one such diode can serve every cell on the line. Each tail then mirrors Ib/2 one to one. The testbenches use exactly this stand-in, a current source of Ib/2 into the diode, so the figures below include the mirror error of the tails but not the spread of a real bias generator. The current into `vdd` excludes the diode's own Ib/2.

The zero-input transconductance is Gm0 = Ib (kappa/Ut) a/(1 + a) with a = 2m/(1 + 2m), which is Ib kappa/(3 Ut) at m = 0.5. It scales with Ib, and it falls with temperature as 1/T. The linear range scales with Ut/kappa, so it is narrowest when cold.

## Devices

| Device | Role | Size |
|---|---|---|
| XM1, XM2 | input pair | four units of W = 1 um, L = 4 um each |
| XM3, XM4 | diffusors | two units each |
| XM5, XM6 | tails | W = 1 um, L = 8 um |
| XM7, XM8 | mirror load | W = 5 um, L = 8 um |

The units of the inputs and diffusors sit in a two-row common-centroid array. Each row holds two units of each input and one of each diffusor, in crossed order between the rows, with a dummy at each end of every row. The NMOS devices sit inside a closed p+ guard ring tied to `vss`, and the mirror sits in an n-well inside an n+ ring tied to `vdd`. The bounding box is 48.06 um by 32.24 um as Magic writes it, and sign-off measures 1555.5 um2 on the GDS.

## Performance

These figures come from `signoff run signoff/symdiff_ota.toml` in the CI run (`.ci/run`) of a fresh clone of commit 8221f15 on 2 cores, with the verdict SIGNOFF PASS. They are read from that run's `build/signoff/symdiff_ota/spec/values.csv`. The CI runs of commits 07f4932 and 8ceedb5 gave the same values for every row but gm_vs_tool, whose prediction the range model of commit 321fdae changed (it was +1.32, -4.32, +2.90, -0.58 and +6.41 % in order before), and offset_mean, which 07f4932 did not have. The margin is the distance to the specification's limit at the worst corner, and it is positive when the row is met.

| Row | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit | Margin |
|---|---|---|---|---|---|---|---|
| supply_current (nA) | 19.77 | 19.08 | 19.80 | 19.81 | 20.36 | at most 30 | 9.64 |
| bias_delivered (nA) | 19.77 | 19.08 | 19.80 | 19.81 | 20.36 | at least 15 | 4.08 |
| linear_range (mV) | 53.5 | 45.5 | 62.0 | 47.0 | 61.5 | at least 40 | 5.5 |
| systematic_offset (mV) | +0.118 | +1.195 | +0.052 | +0.086 | -1.098 | -5 to +5 | 3.805 |
| offset_sigma (mV, 40 samples) | 2.105 | 2.106 | 2.183 | 2.096 | 2.168 | at most 5 | 2.817 |
| offset_mean (mV, 40 samples) | -0.014 | -1.084 | +0.052 | +0.019 | +1.196 | none, it gates nothing | |
| dc_gain (dB) | 45.05 | 45.42 | 44.84 | 45.07 | 44.55 | at least 40 | 4.55 |
| gm_vs_tool (%) | -2.21 | -4.99 | -2.61 | -1.69 | +0.25 | -25 to +25 | 20.01 |
| area (um2) | 1555.5 | | | | | at most 2000 | 444.5 |

| Corner | Process | Supply (V) | Temperature (C) |
|---|---|---|---|
| tt | tt | 1.80 | 27 |
| ss_cold | ss | 1.62 | -20 |
| ss_hot | ss | 1.62 | 85 |
| ff_cold | ff | 1.98 | -20 |
| ff_hot | ff | 1.98 | 85 |

The linear range is read from the dc bench in 0.5 mV steps, so each figure is the last step inside the band. The systematic offset is the differential input at which the output current crosses zero in the same bench, with the output held at vdd/2, interpolated between its steps. Its row was added with the design review's finding DR30, and its figures come from `signoff run signoff/symdiff_ota.toml --only drc,lvs,pex,spec` on a fresh clone of commit f20d349, which gave every other row the figures above. The follower of the offset bench cannot see an input unit whose drain lies on inn, because the follower ties inn to out, while the open-loop crossing moves to -16.03 mV at tt (the planted fault `unit_drain_on_inn` in the same kind of run on a clone of f20d349 with the patch applied). The offset is the input offset of the cell as a unity-gain follower over 40 fixed-seed mismatch samples at each corner. The specification bounds its standard deviation only, so the mean of the same samples, the systematic offset, is given as the stretch row offset_mean, which gates nothing. It stays within 1.2 mV of zero. The mean of 40 samples has a spread of its own of about 2.1/sqrt(40) = 0.33 mV, but the samples use the same seeds at every corner, so the move from -1.08 mV at ss_cold to +1.20 mV at ff_hot is systematic.

## Corner crossings

The cell was also run at the ten crossings that the specification's ranges allow: ss at -20 C and 1.98 V, ff at 85 C and 1.62 V, and sf and fs at -20 and 85 C with 1.62 and 1.98 V. `make crossings JOBS=6` on commit 44461a5 ran every bench there on the extracted cell, the offset bench with its 40 samples, and every row was met. `make crossings JOBS=2` on commit cbab850 gave the same figures for the cell. `make crossings JOBS=5` on commit 330c176 gave them again, with the systematic_offset row. The report [Corner crossings](crossings.md) gives each crossing on a line.

| Row | Worst over the crossings | Crossing | Limit | Margin |
|---|---|---|---|---|
| supply_current (nA) | 20.35 | sf, 85 C, 1.98 V | at most 30 | 9.65 |
| bias_delivered (nA) | 19.08 | fs, -20 C, 1.62 V | at least 15 | 4.08 |
| linear_range (mV) | 44.5 | sf, -20 C, 1.62 V | at least 40 | 4.5 |
| systematic_offset (mV) | +1.428 | sf, -20 C, 1.62 V | -5 to +5 | 3.572 |
| offset_sigma (mV, 40 samples) | 2.184 | fs, 85 C, 1.62 V | at most 5 | 2.816 |
| offset_mean (mV, 40 samples) | -1.316 | sf, -20 C, 1.62 V | none, it gates nothing | |
| dc_gain (dB) | 44.26 | ff, 85 C, 1.62 V | at least 40 | 4.26 |
| gm_vs_tool (%) | -5.19 | fs, -20 C, 1.62 V | -25 to +25 | 19.81 |

![Gm0 and linear range against the tool's prediction at every corner and crossing](crossings.png)

The plot gives the tool's supply-aware model, which takes the kit's operating point at each run's own supply, the tails' current there and the centre that the drains of the input devices give the curve (Range model in the README). Over the five corners and the ten crossings it is within +1.60 % of the measured Gm0 (ss, -20 C, 1.98 V) and within -2.10 % of the measured range (ff, 85 C, 1.98 V), in `make crossings` on commit 9f5fa8f. The sizing's corrected model, whose Gm0 the parameter file carries and the gm_vs_tool row holds the cell to, takes the operating point at 1.8 V for every supply. In the same run it was within +5.47 % of the measured Gm0 (fs, -20 C, 1.62 V) and +5.08 % of the measured range (sf, -20 C, 1.62 V), reading highest on the low supply.

## Transconductance against input

![Gm against differential input at the five corners](symdiff_ota_gm.png)

The plot was made by `make gm-plot JOBS=2` on a fresh clone of commit 07f4932. That target runs the sweep testbench `benches/symdiff_ota/gmsweep.sch` with `signoff sim signoff/sweeps/symdiff_ota.toml gmsweep` on the extracted cell, over +/-200 mV in 0.1 mV steps at each corner, and then `doc/plots/gm_vs_vdm.tcl` draws it with gnuplot. It runs outside CI and took 108 s on 2 cores. The script printed these figures, which agree with the dc bench of the sign-off run to within its 0.5 mV step.

| Corner | Gm0 (nS) | Range, negative side (mV) | Range, positive side (mV) |
|---|---|---|---|
| tt | 175.18 | 53.8 | 54.6 |
| ss_cold | 195.37 | 45.5 | 49.1 |
| ss_hot | 149.19 | 62.2 | 62.9 |
| ff_cold | 203.27 | 47.3 | 47.9 |
| ff_hot | 154.30 | 63.8 | 61.6 |

The greatest Gm of each corner lies only 0.12 to 0.17 % above Gm0, 5 to 11 mV from zero (read from the same sweep files), and Gm falls steeply past about +/-60 mV. The ranges of the two sides differ by up to 3.6 mV (ss_cold).

## Layout check

`make check-layout` runs `layout/check_layout.py` on the GDS, and `make test` runs it in every CI run. It finds a closed p+ tap ring whose hole holds every NMOS gate and a closed n+ ring around every PMOS gate, and it names the net that each ring lies on. It takes the centroid of every matched group from the instance names that the layout script gives each unit, and it requires the members of a group to share one centroid within one 5 nm grid step. It groups the devices into rows and requires each row to end, on both sides, in a device whose gate lies on the net of its ring. In the CI run of commit 07f4932 it reported both rings closed (on `vss` and `vdd`), a centroid offset of 0.000 um for the inputs and for the diffusors, and tied dummies at both ends of all four rows.

## Abstract

`make lef` writes the LEF abstract `build/lef/symdiff_ota.lef` from the GDS with Magic, for placing the cell in a digital floor plan. It is a block of 48.06 um by 32.37 um with its origin 24.03 um right of and 1.07 um above the lower left corner. Every pin is a 0.34 um square on the port's label, or a bar for nbias, and everything else on li1, m1, m2 and m3 is under an obstruction, so a router must reach each pin from above or from its side. The figures are from the abstract of commit 81c6a4a, which signoff's lef check passed in the `make release` run of that commit (size, 6 pins on their own nets, no metal outside a pin or an obstruction).

| Pin | Layer | Centre (um, from the origin) |
|---|---|---|
| vdd | m1 | 0, 30.83 |
| vss | m1 | 0, -0.77 |
| inp | m2 | -22.62, 16.76 |
| inn | m2 | 22.62, 17.46 |
| out | m2 | 21.92, 22.98 |
| nbias | m3 | 0, 0.57, 8.9 um wide |
