# amiflatgm

amiflatgm sizes linearised subthreshold transconductors on SKY130 from the maximally flat equations of "Linearized Differential Transconductors in Subthreshold CMOS" (Furth and Andreou). It proves the sizing on two laid-out blocks: `symdiff_ota`, a symmetric-diffusor OTA with a mirror load, and `gmc_lowpass`, a second-order gm-C low-pass built from two of those cells. The blocks are meant for always-on audio sensing chips whose filters run from tens of nanoamps.

The sizing tool is being written. Today it computes the maximally flat ratio, linear range and efficiency of the paper's six schemes, and it fits the subthreshold model to the kit's devices at every process and temperature. The repository also holds the cell `symdiff_ota`, sized by hand, with its layout, its benches and its sign-off configuration.

## Commands

Run both commands from the top of the repository.

| Command | What it does |
|---|---|
| `make` | draws the cell layout, netlists the testbenches and runs sign-off on the cell |
| `make test` | runs the tests, rebuilds the layout and the bench decks from source, and runs sign-off on the cell |

Other targets are `make test-equations` (runs only the scheme equation tests), `make time-schemes` (times the scheme table), `make layout` (writes `build/gds/symdiff_ota.gds`), `make fits` (fits the devices into `build/fit/fits.tsv`, `JOBS` runs at once, 2 by default), `make fit-table` (copies that table over the committed one), `make benches` (netlists the xschem testbenches into `build/benches/`), `make decks` (copies those decks over the committed ones after you edit a testbench) and `make clean`.

## Tools

You need the SkyWater sky130A PDK under `$PDK_ROOT`, ngspice 45, Magic, netgen, xschem, KLayout, and Tcl 8.6 with tcltest and tcllib. `.ci/run` installs the Debian packages and runs `make test` with an empty home folder.

Sign-off is done by the `signoff` command, which must be on your path. It judges DRC, LVS, extraction and every row of the specification at every corner on the extracted netlist. Its last line is the verdict, and only `SIGNOFF PASS` means that a block is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## The sizing tool

Run the tool as `bin/amiflatgm` from the top of the repository. `bin/amiflatgm help` lists its commands.

`amiflatgm schemes` prints, for each linearisation scheme, the width ratio that makes Gm maximally flat, the linear range LR and the efficiency. LR is the full width of the input interval, centred on zero, over which the least Gm stays at or above MMGR times the greatest. The efficiency is the output current at LR/2 as a fraction of the bias current. The options are `--ut` (thermal voltage in volts, 0.0257 by default), `--kappa` (0.7), `--mmgr` (0.99), `--scheme NAME` for one scheme and `--target MV`. A target is one-sided, so `--target 40` asks for +/-40 mV and is held against LR/2, as the specification's linear_range row is.

| Scheme | Flat ratio | LR (mV) | Efficiency (%) |
|---|---|---|---|
| basic_pair | none | 14.7 | 10.0 |
| diode_degeneration | none | 35.8 | 10.0 |
| single_diffusor | m = 0.25 | 116.8 | 26.5 |
| symmetric_diffusors | m = 0.5 | 58.4 | 26.5 |
| two_pairs | m = 3.73205 (2 + sqrt(3)) | 58.4 | 26.5 |
| three_pairs | m = 7.87298 (4 + sqrt(15)), r = 0.64 | 98.1 | 36.4 |

The table is the output of `bin/amiflatgm schemes` on commit 4cc0c74, at the defaults. It equals the values printed in the paper. `make time-schemes` times 20 runs of the whole table inside one tclsh on one core, and it gave 63 ms a run for the tool of commit 4cc0c74. The command itself took 0.12 to 0.16 s, with the start of tclsh.

The flat ratio is found by bisection in L = ln m. The pair schemes are even in L, so they are solved on L > 0, and a bracket given across m = 1 is folded onto that side. For three pairs r is eliminated first, because G''(0) is linear in r. A bracket without a sign change stops with an error.

`tests/equations.test` holds each scheme against the paper's table, the analytic Gm against central differences of the tool's own output current, and each linear range against a second computation in ngspice. The decks under `tests/cases/schemes/` build each scheme from behavioural subthreshold devices and find the linear range from a DC sweep. On commit 4cc0c74 they agreed with the tool within 0.003 % (for example 98.1129 mV from the deck and 98.1134 mV from the tool for three pairs).

## Device fits

`amiflatgm fit` fits the model I = I0 (W/L) exp(kappa VG / Ut) to one nfet_01v8 and one pfet_01v8 of the cell's unit sizes (W = 2 um with L = 4 um and L = 8 um). The benches are `benches/fit/nfet_01v8.spice` and `benches/fit/pfet_01v8.spice`. Each holds the source and bulk at the rail and the drain at vdd/2, and sweeps the gate from 0.3 V beyond the rail to 1.8 V in 5 mV steps. The tool runs them at the five processes (tt, ss, ff, sf and fs) and at -20, 27 and 85 C, 30 runs in all. Each run has its own folder under `build/fit/` and one ngspice thread, and `--jobs N` sets how many run at once. Voltages are taken from the bulk, so for the pfet VG is the bulk less the gate.

kappa and I0 come from a straight-line fit of ln(ID) against VG over the weak-inversion window. The window starts where the drain current is 100 times the bulk current, so that leakage moves ln(ID) by at most 1 %. It ends at one tenth of the specific current, which the tool takes from the strong-inversion asymptote, Ispec = (n Ut)^2 max(gm^2/ID), with n Ut from the steepest slope of ln(ID) over four steps. A window of fewer than 20 points fails. The benches lower gmin to 1e-15 S, because the simulator's default of 1e-12 S alone would put a 1 pA floor under the drain current.

The table `benches/fit/fits.tsv` holds every fit with its window and worst residual, and later steps read it. `make test` fits afresh into `build/fit/fits.tsv`, and sign-off's rebuilt check compares the two. In the CI run of commit af718cf (`.ci/run` on a fresh clone, pinned to two cores) the 30 runs took 69.7 s with two jobs, and the fresh table equalled the committed one. These are its fits at the nine corners of the specification.

| Process | Temperature (C) | nfet kappa | nfet I0 (A) | pfet kappa | pfet I0 (A) |
|---|---|---|---|---|---|
| tt | -20 | 0.6684 | 5.50e-15 | 0.5056 | 2.59e-18 |
| tt | 27 | 0.6708 | 2.03e-13 | 0.5843 | 4.81e-17 |
| tt | 85 | 0.6711 | 4.91e-12 | 0.6539 | 1.88e-15 |
| ss | -20 | 0.6682 | 3.24e-15 | 0.5056 | 2.00e-18 |
| ss | 27 | 0.6707 | 1.29e-13 | 0.5813 | 4.12e-17 |
| ss | 85 | 0.6712 | 3.33e-12 | 0.6516 | 1.57e-15 |
| ff | -20 | 0.6691 | 9.28e-15 | 0.5056 | 3.34e-18 |
| ff | 27 | 0.6707 | 3.21e-13 | 0.5846 | 6.11e-17 |
| ff | 85 | 0.6713 | 7.21e-12 | 0.6543 | 2.34e-15 |

The nfet kappa stays between 0.668 and 0.672 at every process and temperature, and its worst residual is 15 to 18 %, most of it at the top of the window where moderate inversion begins. The pfet model does not follow one exponential. In the sweep that `bin/amiflatgm fit --device pfet_01v8 --process tt --temp 27` wrote on commit af718cf, the local slope Ut d ln(ID)/dVG, taken by central differences over two 5 mV steps, peaks at 0.75 near 1 pA and falls to 0.44 between 3 and 15 nA. So the straight line misses by 45 to 68 % at the 15 combinations of the CI run above, and the fitted kappa moves with temperature. The predicted Gm of the cell uses the nfet kappa only.

`tests/fit.test` fits synthetic sweeps with a known kappa and I0 (`tests/cases/fit/`, written by `synthetic.tcl` there), checks that a window of 19 points fails and one of 20 passes, runs the tool through a stand-in ngspice to count the runs at once, and holds the kappa and I0 fitted at tt and 27 C against a hand calculation from two points of the raw sweep.

## The cell

`symdiff_ota` is an NMOS input pair with two diffusors between its sources, one gated by each input, so the ratio of diffusor to input device is m = 0.5. Each source node is pulled down by its own tail, and a PMOS mirror turns the two drain currents into one output current. The tail gates take the `nbias` line from a shared bias, so the reference diode is not part of the cell.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground and substrate |
| inp | input | non-inverting input |
| inn | input | inverting input |
| out | output | output current into the load |
| nbias | input | tail gate voltage from the shared bias, a 1:1 mirror of Ib/2 |

| Device | Role | Size |
|---|---|---|
| XM1, XM2 | input pair | two units of W = 2 um, L = 4 um each |
| XM3, XM4 | diffusors | one unit each |
| XM5, XM6 | tails | W = 1 um, L = 8 um |
| XM7, XM8 | mirror load | W = 2 um, L = 8 um |

The netlist is `cells/symdiff_ota/symdiff_ota.spice`, with the xschem symbol and schematic beside it. The layout script `layout/symdiff_ota.tcl` reads every device size from that netlist, so a change to the netlist reaches the layout with `make layout`.

## Benches

The testbenches are xschem schematics under `benches/symdiff_ota/`, netlisted to the plain ngspice decks committed beside them. `signoff` runs the decks with the extracted cell at every corner of the specification. In each bench the shared bias is a diode-connected nfet of the tail size fed with Ib/2.

| Bench | Set-up | Figures |
|---|---|---|
| op | inputs and output at vdd/2 | `idd_na`, the current in the cell's vdd pin |
| dc | output at vdd/2, differential input swept over +/-100 mV in 0.5 mV steps | `gm0_ns`, the zero-input Gm, and `flat_mv`, the input on the worse side up to which Gm stays within 10 % of `gm0_ns` |
| offset | unity-gain follower with inp at vdd/2 | `vos_mv`, the output less the input, printed only when the follower's output resistance is positive, that is when its loop is negative |
| gain | inp at vdd/2 with a 1 V AC signal, the output fed back to inn through a 1 TH inductor and inn held at AC ground by 1 F | `av_db`, the gain from inp to out at 1 Hz, printed only when it does not invert |

`signoff` runs the offset bench with 40 fixed-seed mismatch samples at each corner and judges their standard deviation. In the gain bench the feedback path holds the operating point at DC and is open at 1 Hz, so the output is unloaded.

To run one bench while you design, use `signoff sim signoff/symdiff_ota.toml dc --corner tt`, and add `--schematic` to simulate the schematic netlist instead of the extracted one.

## Results

The sign-off run `signoff run signoff/symdiff_ota.toml -v` on commit 2e8c27c gave these figures for the extracted cell. Each is the worst over the five corners of the specification.

| Row | Worst | Corner | Limit |
|---|---|---|---|
| supply_current | 20.33 nA | ff_hot | at most 30 nA |
| bias_delivered | 19.04 nA | ss_cold | at least 15 nA |
| linear_range | 44.5 mV | ss_cold | at least 40 mV |
| offset_sigma | 2.74 mV | ss_hot | at most 5 mV |
| dc_gain | 44.31 dB | ss_hot | at least 40 dB |
| area | 1404.5 um2 | | at most 2000 um2 |

The gm_vs_tool row is not measured yet, because the tool does not yet write its prediction.

## Planted faults

The configuration plants four faults in a copy of the project, and each must fail a check that passes without it. The patches are under `tests/faults/`.

| Fault | Patch | Must fail |
|---|---|---|
| diffusor_width_x8 | both diffusors eight times wider in the cell netlist, so the layout follows and LVS still matches | spec:linear_range |
| tail_drain_open_bias | the drain of the output-side tail (XM6) left unwired in the layout script | spec:bias_delivered |
| tail_drain_open_lvs | the same patch | lvs |
| mmgr_swap | the tool judges the linear range against 1/MMGR | the equation tests (`make test-equations`) |

On commit 4cc0c74 `signoff run signoff/symdiff_ota.toml -v` caught all four.

## Design review

The findings of the design review, with their severity and the test or run that covers each, are in `doc/design_review.rst`.

## Open items

`signoff/pending` lists every row of the specification that is not met yet and every part that is not built yet. `make test` prints the test misses listed there, and the test runner fails when a listed item already passes.
