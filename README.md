# amiflatgm

amiflatgm sizes linearised subthreshold transconductors on SKY130 from the maximally flat equations of "Linearized Differential Transconductors in Subthreshold CMOS" (Furth and Andreou). It proves the sizing on two laid-out blocks: `symdiff_ota`, a symmetric-diffusor OTA with a mirror load, and `gmc_lowpass`, a second-order gm-C low-pass built from two of those cells. The blocks are meant for always-on audio sensing chips whose filters run from tens of nanoamps.

The sizing tool computes the maximally flat ratio, linear range and efficiency of the paper's six schemes, fits the subthreshold model to the kit's devices at every process and temperature, sizes the cell `symdiff_ota` and writes its views, and compares the schemes for a linear-range target. The committed cell is the tool's, with its layout, its benches and its sign-off configuration. The filter `gmc_lowpass` is sized by the tool, and its layout places two copies of the cell's layout beside its capacitor arrays.

## Commands

Run both commands from the top of the repository.

| Command | What it does |
|---|---|
| `make` | draws the cell and filter layouts, netlists the testbenches and runs sign-off on the cell and on the filter |
| `make test` | runs the tests, rebuilds the fits, the operating points, the output conductances, the views of the cell and the filter, the layout and the bench decks from source, runs sign-off on the cell and on the filter, and holds the filter's stretch misses against `signoff/pending` |

Other targets are `make test-equations` (runs only the scheme equation tests), `make time-schemes` (times the scheme table), `make layout` (writes `build/gds/symdiff_ota.gds` and then `build/gds/gmc_lowpass.gds`), `make lef` (writes the LEF abstract of each block to `build/lef/`), `make release` (cuts a release, see Releases), `make check-layout` (checks its guard rings, matched pairs and dummies), `make gm-plot` (sweeps Gm against the differential input at every corner and draws the datasheet's plot, outside CI), `make fits` (fits the devices into `build/fit/fits.tsv`, `JOBS` runs at once, 2 by default), `make fit-table` (copies that table over the committed one), `make point` (measures the operating point of the input-side nfet into `build/fit/point.tsv`), `make point-table` (copies that table over the committed one), `make early` (measures the output conductances into `build/fit/early.tsv`), `make early-table` (copies that table over the committed one), `make views` (sizes the cell, verifies it on transistors and writes its views into `build/views/symdiff_ota/`, `JOBS` runs at once), `make cell` (copies those views over `cells/symdiff_ota/`), `make scheme-views` and `make scheme-cells` (the same for the six scheme cells, see Scheme cells), `make filter-views` (sizes the filter into `build/views/gmc_lowpass/`), `make filter-cell` (copies those views over `cells/gmc_lowpass/`), `make filter-plots` (draws the filter's Bode plots from its last sign-off run, untrimmed and trimmed, and a picture of its layout), `make ratio-sweep` (measures the 10 % band range at eight diffusor ratios against the tool, outside CI), `make ratio-sweep-deck` (netlists its testbench over the committed deck), `make schemes` (measures the scheme cells, see Scheme study), `make topology-check` (holds the topology choice against the scheme cells, see Topology check), `make crossings` (runs every bench of both blocks at the corner crossings and writes `doc/crossings.md`, `JOBS` runs at once, outside CI), `make benches` (netlists the xschem testbenches into `build/benches/`), `make decks` (copies those decks over the committed ones after you edit a testbench or the cell) and `make clean`.

## Tools

You need the SkyWater sky130A PDK under `$PDK_ROOT`, ngspice 45, Magic, netgen, xschem, KLayout, and Tcl 8.6 with tcltest and tcllib. `.ci/run` installs the Debian packages and runs `make test` with an empty home folder.

Sign-off is done by the `signoff` command, which must be on your path. It judges DRC, LVS, extraction and every row of the specification at every corner on the extracted netlist. Its last line is the verdict, and only `SIGNOFF PASS` means that a block is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Packages

The tool is two Tcl packages under `lib/`, and `bin/amiflatgm` loads both. The sizing tool is the product. The second package measures the product's cells on transistors and cuts releases, and nothing in the product calls it.

| Package | Folder | Contents | Commands |
|---|---|---|---|
| `amiflatgm` | `lib/amiflatgm/` | scheme equations, flatness solver, device fits, operating point, range model, sizing, scheme cells, topology choice, filter sizing and view writers | schemes, fit, early, point, size, filter, topology, help |
| `amiflatgm::characterise` | `lib/characterise/` | characterisation and release runners: ratio sweep, corner crossings, scheme study, topology check, stretch rows and release | ratio-sweep, crossings, schemes-study, topology-check, stretch, release |

`amiflatgm::characterise` requires `amiflatgm` and adds each of its commands to the usage and the dispatch of `amiflatgm::cli` with `::amiflatgm::cli::register`. The test files of the product's parts load `amiflatgm` alone, so a call from the product into the second package fails any of their tests that reaches it.

## The sizing tool

Run the tool as `bin/amiflatgm` from the top of the repository. `bin/amiflatgm help` (or `--help`, `-h`) prints the usage of every command, and `bin/amiflatgm COMMAND --help` (or `-h`, anywhere among the options) prints the usage of that command alone and runs nothing.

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

For scripts, `--format tsv` prints one tab-separated header line and one line a scheme in place of the table, with every number printed as `%.10g`. The header line holds `scheme`, `m`, `r`, `lr_mv` and `efficiency_pct` in that order, and `--target` adds `meets`. The default is `--format table`, which prints the fixed-width table.

| Column | Content |
|---|---|
| scheme | scheme name |
| m | flat ratio, empty for a scheme without one |
| r | tail ratio of the plain pair in three pairs, empty for the other schemes |
| lr_mv | LR in mV |
| efficiency_pct | efficiency in percent |
| meets | `yes` or `no` against the one-sided target, present only with `--target` |

The flat ratio is found by bisection in L = ln m. The pair schemes are even in L, so they are solved on L > 0, and a bracket given across m = 1 is folded onto that side. For three pairs r is eliminated first, because G''(0) is linear in r. A bracket without a sign change stops with an error.

`tests/equations.test` holds each scheme against the paper's table, the analytic Gm against central differences of the tool's own output current, and each linear range against a second computation in ngspice. The decks under `tests/cases/schemes/` build each scheme from behavioural subthreshold devices and find the linear range from a DC sweep. On commit 4cc0c74 they agreed with the tool within 0.003 % (for example 98.1129 mV from the deck and 98.1134 mV from the tool for three pairs).

## Sizing the cell

`amiflatgm size` sizes `symdiff_ota` from a one-sided linear-range target at an MMGR, the bias current and the supply range. `make views` runs it with the specification's inputs, `--target 40 --mmgr 0.9 --ib 20e-9 --vdd-low 1.62 --vdd-high 1.98`, and writes the views to `build/views/symdiff_ota/`. `make cell` copies them over `cells/symdiff_ota/`. Sign-off's rebuilt check compares the two folders in every run, so a view that was edited by hand or not written again after a change fails. The tool reads the committed fit table, the committed output-conductance table and the kit's mismatch coefficients.

The scheme of the cell is always symmetric diffusors. The tool takes the flat ratio from the paper's closed form and draws it as p:q whole units (diffusor to input) with p + q at most `--units` (16). p and q must both be even, because the layout splits each input and each diffusor over the two rows of a common-centroid array. The one-sided target is held against the band range of the corrected model (see Range model), the input up to which Gm stays within 1 - MMGR of its zero-input value, least over the 15 operating points of the kit. A target that the ratio cannot meet stops the tool with exit code 1 and the range it reaches. The closed form's range at MMGR, at the fitted corner whose Ut/kappa is least, is still printed and written to the parameter file. The rounding error is given as G''(0)/G(0), in x = kappa VDM / Ut, and as the change of the one-sided range against the flat ratio.

The model's range is then checked on transistors. The tool writes the sized cell's netlist to a scratch folder and runs the ratio sweep's dc bench (`benches/ratio_sweep/dcspan.spice`, +/-250 mV in 0.1 mV steps) on it at the five corners of the specification and the ten crossings, each at its own supply with the inputs at vdd/2. The least band over those fifteen runs must clear the target by 2 %, a guard for extraction and for the sign-off bench's 0.5 mV step. A cell that falls short stops the tool with exit code 1 and its measured band. `--jobs N` (1 by default) sets how many runs go at once, each on one ngspice thread in its own folder under `--folder DIR` (`build/verify` by default). A cell is cached there by its netlist without comments, the bench and the kit, so it does not run again while that folder stays. The parameter file gains the line `verified_band` with the least band rounded to the bench's 0.1 mV step, its corner, the number of corners, the guard and the model claim (see Choosing a topology), so that the views rebuild equal on another machine. `make views` passes `JOBS`. With `--model-only` the tool runs nothing, writes `verified_band none`, and ends every printed line with "(unverified estimate)".

The unit and the load are then searched over widths of 0.5 to 8 um and the lengths of the output-conductance table. Every candidate must keep the rules below, and the one of least estimated area wins. The tails take the size of the shared bias reference (W = 1 um, L = 8 um), because `nbias` mirrors it one to one.

| Rule | Bound |
|---|---|
| inversion coefficient of a unit at Ib/(2q), against the least fitted specific current | at most 0.1 |
| tail node with the inputs at half the lowest supply, from the kit's operating point at ss and -20 C (the row at 1.8 V of `benches/fit/point.tsv`, its source moved by kappa/sigma with the gate and by Ut/sigma for each e-fold of the unit's current density), as the scheme cells take it | at least 4 Ut |
| gain estimate at tt and 27 C | at least `--gain` (40 dB) plus 3 dB |
| offset estimate, worst over the fitted corners | at most half of `--offset` (5 mV) |

The gain estimate is Gm0 / (gds_in 4m/(1 + 4m) + gds_load), with each gds taken as Ib/2 over the device's Early voltage. The factor on the output device holds because a rise at the output pushes current through the diffusors into the other input, whose drop the mirror returns. The offset estimate refers each device's VT spread, A_VT / sqrt(WL) with A_VT from the kit (3.356 mV um for the nfet and 5.856 mV um for the pfet), to the input. The input devices count one to one, the tails by 1/(4m) and the mirror by (kappa_p / kappa_n) (1 + 4m)/(4m), and the diffusors, which carry no current at zero input, not at all. The area is the bounding box of the rows that `layout/symdiff_ota.tcl` draws, with the side and row overheads taken from one build of that script. The predicted Gm0 is Ib (kappa / Ut) a/(1 + a) with a = 2m/(1 + 2m), at every process and temperature of the operating-point table, at the corrected model's effective ratio and kappa.

`bin/amiflatgm size` printed this sizing. The sizes, estimates and closed-form figures are those of commit ad0919e, and the corrected figures those of the commit that added the range model (see Range model).

| Item | Value |
|---|---|
| ratio | 2:4 (two diffusor units to four input units), the flat ratio exactly |
| rounding error | G''(0)/G(0) = 3.3e-10 (round-off of the finite differences), range change 0 |
| unit | W = 1 um, L = 4 um, inversion coefficient 0.019 |
| load | W = 5 um, L = 8 um |
| tails | W = 1 um, L = 8 um |
| closed-form range at MMGR 0.9 | +/-49.44 mV at ff and -20 C |
| corrected band range at 10 % | +/-46.76 mV at sf and -20 C, effective ratio 0.549 |
| tail node | 258.5 mV at 1.62 V, ss and -20 C (commit 96f21f9; the operating-point bench measured 258.4 mV at 1.62 V, the committed `benches/fit/point.tsv`, which the CI run of commit e731f2f rebuilt equal) |
| verified band | 44.9 mV at sf, -20 C, 1.62 V, the least of the dc bench on the schematic over the fifteen corners, against 40.8 mV for the target with its guard (`make cell` on the tree of commit f8119bf) |
| gain estimate | 44.79 dB |
| offset estimate | 2.404 mV at fs and 85 C |
| area estimate | 1549 um2 |
| predicted Gm0 | 178.6 to 179.6 nS at 27 C, 205.6 to 206.8 nS at -20 C, 153.1 to 154.0 nS at 85 C |

The offset rule sets the load and the unit's width, and the gain rule the unit's length. Called on the committed tables with one size changed, the tool's own estimates (`::amiflatgm::size::worst_offset` and `::amiflatgm::size::gain`, commit ad0919e) give 2.59 mV for a 4 um load and 2.68 mV for a unit 0.5 um wide, and 41.7 dB for a unit 2 um long and 42.9 dB for one 8 um long. The last is lower than at 4 um because the kit's nfet at 2.5 nA has a higher output conductance at L = 8 um.

`tests/size.test` holds each estimate against a hand calculation or a second simulation. In the run of that file on commit ad0919e the closed-form Gm0 at tt and 27 C was 172.91 nS against 175.19 nS from the dc bench on the schematic (+1.32 %), and the gain estimate 44.79 dB against 45.05 dB from the gain bench. With the range model the prediction is 179.14 nS (-2.21 %), and the corrected range 53.31 mV against the bench's 53.5 mV, where the closed form gives 58.46 mV. The test that builds the layout found a bounding box of 48.06 um by 32.24 um, 1549.5 um2, equal to the estimate. A gate-shift simulation, which moves the gate of each device by 1 mV in turn, gave weights of 0.999 and 1.001 for the inputs, 0.39 for the tails and 0.97 for the mirror, against the tool's 1, 0.5 and 1.31. The tool takes gm/I of every device as kappa/Ut, while the tails and the load carry their current near moderate inversion, so its offset estimate reads high. The rounding error of two pairs at m = 2 + sqrt(3) with 16 units is drawn 11:3, with G''(0)/G(0) = 1 - 6pq/(p + q)^2 = -1/98, and the test holds it and the range change (-2.174 mV at Ut = 25.7 mV, kappa = 0.7 and MMGR 0.99) against a computation of its own.

## Band-optimal sizing

The flat ratio zeroes G''(0), which suits small signals. The specification's range is a band instead, Gm within 10 % of Gm0, and a ratio on the far side of the flat one lets Gm rise first and fall later, which widens the band. `amiflatgm size --sizing band` takes any whole-unit ratio p:q with p + q at most `--units` (16) in place of the flat one, for the cell or, with `--scheme`, for any scheme with a free ratio: the single diffusor, symmetric diffusors, two pairs and three pairs. The diffusor schemes keep an even p and q, the pair schemes draw the wide device first, and each ratio is taken once, with its fewest units. Three pairs keep G''(0) at zero with the plain pair's tail at each ratio, drawn in whole tail units. The default stays `--sizing flat`, so `symdiff_ota` does not move.

A ratio is offered only while its Gm peaks at most 5 % over Gm0 at every one of the fifteen corners, half of the band's tolerance, so that a peak misjudged by the model still leaves the band intact. The model's peak is the greatest Gm over Gm0 of the supply-aware model within its band at each corner (a band that ends at its upper edge counts as a 10 % peak). The measured peak is the dc bench's greatest Gm over Gm0 in its +/-250 mV sweep.

- With `--target` the tool verifies the offered ratios in order of area, then fewer units, then the wider model band. It skips a ratio whose claim lies more than 15 % under the target and takes the first whose least measured band clears the target by 2 % and whose measured peak keeps the 5 % at every corner.
- Without a target it takes the offered ratio of greatest model band (bands within 0.005 mV are equal, and then the smaller area wins) and verifies it. When the measured peak breaks the 5 % it passes to the next, and it gives up after three.

When no ratio keeps the rule, the tool stops with exit code 1 and names the least peak found. A unit limit that leaves no ratio at all, and `--sizing band` with a scheme that has no free ratio, stop it in the same way. The parameter file of a band-sized cell adds `sizing band`, `target_mv` (none without a target), `peak_rule_pct`, `model_band` (the claim with the model's greatest peak), `verified_band` (the least measured band rounded to the bench's 0.1 mV step, its corner, the number of corners, the guard, and the greatest measured peak with its corner) and `peaks_pct`, the measured peak at each corner rounded to 0.1 %, so that the views rebuild equal on another machine. `--model-only` runs nothing and writes `verified_band none`.

`make scheme-views` writes the band-sized cell of each scheme with a free ratio, named NAME_band, at the ratio that the tool takes without a target (see Scheme cells). `make scheme-cells JOBS=4` on the tree of commit fd1d02b gave these.

| Cell | Ratio | Area estimate (um2) | Model band (mV) | Verified band (mV) | Greatest measured peak |
|---|---|---|---|---|---|
| single_diffusor_band | 2:10 | 2384.5 | 120.93 | 67.8 at ss_cold | 1.9 % at sf_hot_high |
| symmetric_diffusors_band | 2:6 | 1883.5 | 63.57 | 62.1 at sf_cold_low | 2.6 % at ff_cold |
| two_pairs_band | 9:2 | 2384.5 | 63.86 | 61.9 at sf_cold_low | 1.7 % at ff_hot_low |
| three_pairs_band | 12:1, tails 3:2 | 3173.1 | 95.09 | 94.8 at sf_cold_high | 3.5 % at ss_cold_high |

For the cell itself, `bin/amiflatgm size --sizing band --target 60 --jobs 2` on commit d8521c9 left out 2:10, 2:12 and 2:14, where no unit and load keep the gain and offset rules, and drew 2:6 with a load of W = 8 um and L = 8 um for the offset rule, 2059 um2 by the area model, verified at 62.4 mV at sf_cold_low against +/-61.20 mV, with a greatest measured peak of 2.5 % at ff_cold. Among the scheme cells, symmetric diffusors gain 17 mV over the flat 2:4 for 334 um2 more, and three pairs reach 94.8 mV in less than half the flat cell's 7020.6 um2, because the plain pair's tail of 2:3 takes 8 tail units instead of 21. The single diffusor's model reads 78 % high, as its flat cell's does (see Scheme study), so only the measured band can be trusted there.

`tests/band.test` holds the pick at the paper's constants (Ut = 25.7 mV, kappa = 0.7) against the closed form by hand: symmetric diffusors 2:6, with a = 2m/(1 + 2m) = 0.4, peak 1/(4a(1 - a)) - 1 = 4.167 % and a band of 77.19 mV, while 2:8 peaks past 10 %. It also holds the rule at 4.999 and 5.001 %, ties of band and of area in both orders, the refusals, and each committed band cell against the model's choice and its own 15 measured peaks. At tt the model puts the peak of 2:6 at 2.03 % (test `sizing-band-8` on the committed tables) and the committed cell measured 2.2 % (its `peaks_pct`, from `make scheme-cells JOBS=4` on the tree of commit fd1d02b). `tests/verify.test` holds the measured peak rule against a stand-in ngspice: a smaller cell that peaks at 5.05 % at one corner is passed over, and without a target a third ratio that peaks over the rule ends the search.

## Choosing a topology

`amiflatgm topology --target MV` picks the scheme of least area whose cell reaches a one-sided target on transistors. Each scheme is drawn as its scheme cell (see Scheme cells) under both sizings: at its flat ratio in whole units, and, for a scheme with a free ratio, at every other whole-unit ratio that band sizing offers (see Band-optimal sizing). Its area is its scheme cell's, from the row and overhead model of the committed cell with that cell's unit, tail and load. The committed cell's layout confirmed that model (1549.5 um2 estimated, against the 1555.5 um2 that sign-off measures on its GDS). The single diffusor is offered only when you give its common-mode control voltage with `--vcm`, because its range collapses when the common mode leaves the diffusor's gate voltage. A scheme is not offered when its tail node, with the inputs at half of `--vdd-low` (1.62 V) and the slow and cold fit, lies less than 4 Ut above the rail.

The model claim of each candidate is the supply-aware band of the range model at its corner of least band over the five corners of the specification and the ten crossings, each at the kit's operating point at its own supply (`benches/fit/point.tsv`). The closed form at MMGR (`--mmgr`, 0.9 by default) at the fitted corner of least range is printed beside it and decides nothing. The tool tries the candidates in order of area (areas within half a square micron go to the fewer units, then to the wider claim) and verifies each as `amiflatgm size` does: the dc bench at the fifteen corners, cached by netlist, `--jobs` runs at once under `--folder`. It skips without a run a cell whose claim lies more than 15 % under the target, since the claims read at most 7.8 % low over the 76 cells of both sizings (the single diffusor at 8:2 to 12:2, the topology check of commit 5b580c4). The pick is the first cell whose least measured band clears the target by 2 % and, under band sizing, whose measured Gm peaks at most 5 % over Gm0 at every corner. The model's error depends on the drawn cell (design review DR27), so only a measured band decides. It prints each cell's worst band and corner as it finishes. When no cell clears, the command exits with code 1 and names the best band it found, or the widest claim when no cell came near enough to run. `--model-only` runs nothing and picks the least-area cell whose claim clears the target by 2 %, and every line it prints then ends with "(unverified estimate)".

The table has a row for each scheme's flat cell and, for a scheme with a free ratio, one for its band sizing: the smallest band-sized cell whose claim clears the target by 2 %, else the one of widest claim. `bin/amiflatgm topology --target 40 --jobs 2` printed this table on commit d8521c9, with the progress of its runs left out.

| Scheme | Sizing | Ratio | Closed form (mV) | Meets | Units | Area (um2) | Claim (mV) | Claim corner | Model peak (%) | Offered |
|---|---|---|---|---|---|---|---|---|---|---|
| basic_pair | flat | none | 21.35 | no | 4 | 1444 | 20.61 | sf_cold_low | 0.04 | yes |
| diode_degeneration | flat | none | 53.26 | yes | 8 | 1444 | - | - | - | no, tail node at -157 mV at 1.62 V, ss, -20 C |
| single_diffusor | flat | 2:8 | 98.87 | yes | 18 | 2050 | - | - | - | no, needs a common-mode control voltage |
| symmetric_diffusors | flat | 2:4 | 49.44 | yes | 12 | 1549 | 45.43 | sf_cold_low | 0.00 | yes |
| symmetric_diffusors | band | 2:6 | 64.11 | yes | 16 | 1883 | 63.57 | sf_cold_low | 2.64 | yes |
| two_pairs | flat | 11:3 | 48.23 | yes | 28 | 2885 | 48.15 | sf_cold_low | 0.00 | yes |
| two_pairs | band | 4:1 | 53.98 | yes | 10 | 1444 | 54.51 | sf_cold_low | 0.35 | yes |
| three_pairs | flat | 8:1 | 71.64 | yes | 20 | 7021 | 72.40 | sf_cold_low | 0.16 | yes |
| three_pairs | band | 6:1 | 60.48 | yes | 16 | 2285 | 60.77 | sf_cold_low | 0.03 | yes |

It screened out the basic pair and the band-sized two pairs at 2:1 and symmetric diffusors at 2:2, measured two pairs at 3:1 (36.9 mV, short of +/-40.80 mV) and picked two pairs at 4:1 with a least band of 54.2 mV at sf_cold_low, the same estimated area as the basic pair. The verified picks at other targets on the same commit, with the cache of these runs, were these.

| Target (mV) | Pick | Sizing and ratio | Area (um2) | Least band (mV) | Cells run before it |
|---|---|---|---|---|---|
| 30 | two_pairs | band, 3:1 | 1443.7 | 36.9 at sf_cold_low | none |
| 50 | two_pairs | band, 4:1 | 1443.7 | 54.2 at sf_cold_low | none |
| 60 | symmetric_diffusors | band, 2:6 | 1883.5 | 62.1 at sf_cold_low | two pairs 4:1 |
| 70 | three_pairs | band, 9:1 with tails 3:2 | 3173.1 | 77.0 at sf_cold_high | symmetric diffusors 2:6 (62.1 mV), three pairs 6:1 (59.5 mV), two pairs 9:2 (61.9 mV) |

With the flat sizing alone the same targets picked symmetric diffusors 2:4 at 30 mV, three pairs 8:1 (7020.6 um2) at 50 to 70 mV. The diffusor schemes are drawn with an even p and q, as the cell is. The rows of tails and loads are wider than the input rows of the smallest cells, so these share one area of 1443.7 um2.

For scripts, `--format tsv` prints a header line, a line for each scheme refused, and a line for each candidate on stdout, with the columns scheme, sizing (flat or band), p, q, range_mv (the closed form), meets, units, area_um2, offered, refusal, claim_mv, claim_corner, peak_pct (the model's greatest peak), band_mv and band_corner (the measured band, empty where the cell was not run), verdict (screened, short, peaked or clears, empty where the cell was not tried), basis (verified, or unverified estimate with `--model-only`) and choice (yes on the pick). The progress of the runs then goes to stderr.

## Topology check

`make topology-check` (`amiflatgm topology-check`, outside CI) holds the verified pick of `amiflatgm topology` at every one-sided target from 10 to 100 mV in 0.5 mV steps, once without `--vcm` and once with `--vcm 0.9`. It measures every offered cell of both sizings once at the fifteen corners, not only the cells that the tool tries, and takes the tool's pick at each target from that cache, so no cell runs twice. The pick must be the first cell in the order of area whose measured band clears the target by 2 % and, for a band-sized cell, whose measured peak keeps 5 %, or none when no cell does, so a model screen that drops a cell which would have cleared fails the target. A scheme refused for its bias runs at the pick's conditions, with the inputs at vdd/2 and no control voltage (diode degeneration at vdd/2, the single diffusor with its gate on vdd), and must show the refusal at some corner of the specification: a tail node under 4 Ut, a band that misses the target, or a band under half of its own in the scheme study. The same runs move the single diffusor's gate 25 and 50 mV either side of the input common mode. The report is `doc/topology.md`, with the cells, their sizing, ratio, model claims and measured peaks in `doc/topology_cells.tsv`, one line a target in `doc/topology.tsv` and the runs at the pick's conditions in `doc/topology_runs.tsv`. A target whose check fails stands in `signoff/pending` as `amiflatgm:topology:TARGET`, and the command exits 1 when one is not listed.

In the check of commit 5b580c4 (`make topology-check JOBS=3`, 2775 s for 1140 runs of the 76 distinct cells and 30 runs at the pick's conditions) every target passed in both variants, so no `amiflatgm:topology` row stands. The picks were these.

| Targets without --vcm (mV) | Targets with --vcm 0.9 (mV) | Pick | Sizing and ratio | Area (um2) | Least band (mV) | Greatest peak (%) |
|---|---|---|---|---|---|---|
| 10 to 21.5 | 10 to 21.5 | basic_pair | flat | 1443.7 | 22.3 at sf_cold_low | 0.04 |
| 22 to 25.5 | - | two_pairs | band, 2:1 | 1443.7 | 26.4 at sf_cold_low | 0.03 |
| - | 22 to 30 | single_diffusor | band, 2:2 | 1443.7 | 31.0 at sf_cold_low | 0.03 |
| 26 to 36 | 30.5 to 36 | two_pairs | band, 3:1 | 1443.7 | 36.9 at sf_cold_low | 0.02 |
| 36.5 to 53 | 36.5 to 53 | two_pairs | band, 4:1 | 1443.7 | 54.2 at sf_cold_low | 0.12 |
| 53.5 to 60.5 | 53.5 to 60.5 | symmetric_diffusors | band, 2:6 | 1883.5 | 62.1 at sf_cold_low | 2.60 |
| - | 61 to 66 | single_diffusor | band, 2:10 | 2384.5 | 67.8 at ss_cold | 1.87 |
| 61 to 75 | 66.5 to 75 | three_pairs | band, 9:1 with tails 3:2 | 3173.1 | 77.0 at sf_cold_high | 0.45 |
| 75.5 to 81.5 | 75.5 to 81.5 | three_pairs | band, 10:1 with tails 3:2 | 3173.1 | 83.6 at sf_cold_high | 1.29 |
| 82 to 87.5 | 82 to 87.5 | three_pairs | band, 11:1 with tails 3:2 | 3173.1 | 89.5 at sf_cold_high | 2.35 |
| 88 to 92.5 | 88 to 92.5 | three_pairs | band, 12:1 with tails 3:2 | 3173.1 | 94.8 at sf_cold_high | 3.53 |
| 93 to 100 | 93 to 100 | none, the command exits 1 | - | - | - | - |

Band sizing takes over every pick past the basic pair's 21.5 mV. The flat cells of the check of commit f8119bf, symmetric diffusors 2:4 up to 44 mV and three pairs 8:1 (7020.6 um2) from 45.5 to 70 mV, are never the least any more, and the reach grows from 70 to 92.5 mV. The greatest measured peak of any cell was 3.53 % (three pairs 12:1), so only the tests exercise the 5 % rule. The area model gives 1443.7 um2 to every cell of 4 to 10 input units, because the rows of tails and loads are the widest there, and none of the band cells has a layout, so the order among them rests on that model.

`tests/topocheck.test` holds the judgement to hand cases, a band cell over its peak limit and cells of equal area in both orders among them, and the committed report to the pending list. `tests/verify.test` holds the claim, the guard, the screen, the pick, the peak rule, the cache and the reading of the runs against a stand-in ngspice and a hand calculation.

## Scheme cells

`amiflatgm size --scheme NAME` sizes a cell of any of the six schemes, named after the scheme, and `make scheme-views` writes all six into `build/views/schemes/NAME/` with a bias bench each in `build/benches/schemes/NAME.spice`. It also writes the band-sized cell of each of the four schemes with a free ratio as NAME_band, verified at the fifteen corners with `JOBS` runs at once and cached in `build/verify` (see Band-optimal sizing). `make scheme-cells` copies them over the committed `cells/schemes/` and `benches/schemes/`, and sign-off's rebuilt check compares the two in CI. Without `--scheme` the command sizes `symdiff_ota` as before.

Every scheme takes the committed cell's unit device (W = 1 um, L = 4 um), its tails (W = 1 um, L = 8 um, each unit a one-to-one copy of the bias diode) and its mirror load (W = 5 um, L = 8 um), read from `cells/symdiff_ota/symdiff_ota.params`. The ratio is the flat one in whole units within `--units` (16 by default), with an even p and q for the diffusor schemes as in the cell. The plain pair and diode degeneration have two units in each input device and each diode. For three pairs the tail ratio r is re-solved at the drawn m and then drawn in whole tail units, so the reference current is Ib over the number of tail units. The flatness error of each rounding, G''(0)/G(0) and the change of the closed-form range, goes into the parameter file.

The tool holds each cell to the cell's rules: the busiest unit's inversion coefficient at most 0.1, the gain estimate 3 dB over 40 dB, the offset estimate under half of the 5 mV sigma, and the VDS of every input device and every tail at least 4 Ut. A rule that a scheme cannot keep is printed and listed under `broken` with its figure and by how much, and the cell is written all the same. The input common mode is vdd/2 when the tails sit 4 Ut above vss there at 1.62 V and ss, -20 C, and otherwise the least 10 mV step that holds at all five corners of the specification. The single diffusor's gate is its own port `vcm`, at the input common mode. The tail nodes and each input device's VDS come from the kit's operating point (`benches/fit/point.tsv`: the source, kappa and sigma of the nfet at its gate of 0.9 V), and the load's drop from the pfet fit near its current.

| Scheme | Drawn | Tails | Common mode | Area estimate (um2) | Rules not kept |
|---|---|---|---|---|---|
| basic_pair | 2 units an input | one of 2 units, Ib | vdd/2 | 1444 | none |
| diode_degeneration | 2 units an input and a diode | one of 2 units, Ib | 1.28 V | 1444 | offset 4.38 mV, input out of saturation at ss at 1.62 V |
| single_diffusor | 2:8 | 1 and 1 unit, Ib/2 each | vdd/2, gate at vdd/2 | 2050 | offset 5.16 mV |
| symmetric_diffusors | 2:4 | 1 and 1 unit, Ib/2 each | vdd/2 | 1549 | none |
| two_pairs | 11:3 | 1 and 1 unit, Ib/2 each | vdd/2 | 2885 | none |
| three_pairs | 8:1, r as 5:8 | 8, 8 and 5 units, Ib/(2 + r) and r Ib/(2 + r) | vdd/2 | 7021 | offset 2.79 mV |

The table is what `make scheme-views` printed on commit 28e747d. The band-sized cells take the same devices and rules. In `make scheme-cells JOBS=4` on the tree of commit fd1d02b each of the four broke the offset rule by 0.24 to 3.68 mV (symmetric diffusors 2:6 at 2.741 mV, two pairs 9:2 at 2.947 mV, three pairs 12:1 at 3.452 mV and the single diffusor 2:10 at 6.175 mV, fs and 85 C). For the diffusor schemes the tails' and the mirror's weights, 1/(4m) and (1 + 4m)/(4m) for symmetric diffusors, grow as the ratio falls. The areas come from the row and overhead model of the cell, whose layout gave 1555.5 um2 against its 1549.5, and none of these cells has a layout. The 21 tail units of three pairs make its tail row the widest. Each bias bench runs the cell on its schematic at tt, 27 C and 1.8 V with the output held at vdd/2, prints each tail's current, each tail node and each input device's VDS at zero input, and then the least of each over +/-100 mV. `tests/cells.test` runs all six and requires each tail current within 5 % of the tool's, each tail node within 10 mV and each VDS within 40 mV (the load's drop from the fit reads about 30 mV low), and no device or node under 4 Ut in the sweep. The scheme study measures the cells at the five corners (see Scheme study).

## Scheme study

`make schemes` runs `amiflatgm schemes-study`, outside CI. Each scheme cell runs on its schematic at the five corners of the specification with the ratio sweep's dc bench over +/-250 mV in 0.1 mV steps, at the common mode that the tool names for it, each run in its own folder under `build/schemes-study/` with one ngspice thread and at most `JOBS` at once. Its follower runs over 40 fixed-seed mismatch samples at tt through `signoff sim signoff/schemes.toml`. The report `doc/schemes.md`, its table `doc/schemes.tsv` and the plot `doc/schemes.png` give Gm0, the 10 % band range, LR at MMGR 0.9 and 0.99 and the efficiency of every scheme and corner beside the paper's figure, the closed form at the corner's fit and the tool's model, each with its error. You need ngspice, signoff, gnuplot and git.

`make schemes` on commit f59fbc3 gave, at each scheme's corner of least band range, bands of 22.6 mV (basic pair), 51.5 mV (diode degeneration), 53.1 mV (single diffusor), 45.5 mV (symmetric diffusors), 46.4 mV (two pairs) and 72.0 mV (three pairs), and offset sigmas at tt of 1.87 to 5.09 mV. `tests/study.test` holds the tool to 5 % of every cell in Gm0, band range and both LRs at every corner, from the committed table. Every scheme misses that somewhere, and each miss stands as `amiflatgm:miss:scheme_model_NAME` with its worst errors.

The study also measures the four band-sized cells beside their flat ones, with their offset, and their paper columns read none, because the paper gives figures at the flat ratio only. `make schemes JOBS=3` on commit 4ec35e5 (60 runs in 159 s) gave these least bands over the five corners.

| Band cell | Ratio | Least band (mV) | Flat cell's (mV) | Model claim (mV) | Greatest peak (%) | Offset sigma at tt (mV) |
|---|---|---|---|---|---|---|
| single_diffusor_band | 2:10 | 67.8 at ss_cold | 53.1 | 120.93 | 1.85 | 4.600 |
| symmetric_diffusors_band | 2:6 | 63.0 at ss_cold | 45.5 | 63.57 | 2.60 | 1.972 |
| two_pairs_band | 9:2 | 62.2 at ff_cold | 46.4 | 63.86 | 1.71 | 2.448 |
| three_pairs_band | 12:1, tails 3:2 | 94.9 at ff_cold | 72.0 | 95.09 | 3.53 | 2.836 |

Their peaks at the five corners equal those that their own verification recorded, to its 0.1 % rounding. Each band cell misses the 5 % goal somewhere too and stands as `amiflatgm:miss:scheme_model_NAME_band`. Symmetric diffusors, two pairs and three pairs miss only in LR 0.99, which turns on the height of a peak of 1.5 to 3.5 %, and the single diffusor's band reads 88 % high, as its flat cell's does. Without a target the band sizing takes the single diffusor's ratio from that model, so 2:10 is the widest ratio under the rule by the model only. On transistors it is wider than the flat 2:8, but no other ratio of the single diffusor has been measured.

## Device fits

`amiflatgm fit` fits the model I = I0 (W/L) exp(kappa VG / Ut) to one nfet_01v8 of W = 2 um, L = 4 um and one pfet_01v8 of W = 2 um, L = 8 um. The sizing scales I0 and the specific current of these devices by W/L to the sizes it tries. The benches are `benches/fit/nfet_01v8.spice` and `benches/fit/pfet_01v8.spice`. Each holds the source and bulk at the rail and the drain at vdd/2, and sweeps the gate from 0.3 V beyond the rail to 1.8 V in 5 mV steps. The tool runs them at the five processes (tt, ss, ff, sf and fs) and at -20, 27 and 85 C, 30 runs in all. Each run has its own folder under `build/fit/` and one ngspice thread, and `--jobs N` sets how many run at once. Voltages are taken from the bulk, so for the pfet VG is the bulk less the gate.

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

A second fit of each device covers its operating window, the decade of drain current centred on the current that gives the fit device the current density of its device in the cell at Ib = 20 nA. The 1 um by 4 um nfet unit carries Ib/8 = 2.5 nA and the 5 um by 8 um pfet load Ib/2 = 10 nA, so the nfet fit device is centred on 5 nA and the pfet one on 4 nA. Its kappa, I0, window and worst residual are the columns of the table that begin with `op_`. A fit whose worst residual lies above 10 % is a miss, which the fit command prints and the tests `fit_operating_nfet_01v8` and `fit_operating_pfet_01v8` count. These are the operating-window fits of the committed table at the nine corners of the specification, which the CI run of commit 9472263 found equal to a fresh fit.

| Process | Temperature (C) | nfet kappa | nfet I0 (A) | nfet residual (%) | pfet kappa | pfet I0 (A) | pfet residual (%) |
|---|---|---|---|---|---|---|---|
| tt | -20 | 0.6264 | 1.35e-14 | 1.35 | 0.4264 | 6.6e-17 | 0.82 |
| tt | 27 | 0.6353 | 3.6e-13 | 1.06 | 0.4416 | 4.09e-15 | 0.57 |
| tt | 85 | 0.6389 | 7.11e-12 | 1.03 | 0.4833 | 8.97e-14 | 2.60 |
| ss | -20 | 0.6273 | 8.03e-15 | 1.35 | 0.4265 | 5.27e-17 | 0.82 |
| ss | 27 | 0.6347 | 2.35e-13 | 1.20 | 0.4417 | 3.37e-15 | 0.56 |
| ss | 85 | 0.6393 | 4.88e-12 | 1.03 | 0.4830 | 7.58e-14 | 2.58 |
| ff | -20 | 0.6288 | 2.13e-14 | 1.34 | 0.4258 | 8.43e-17 | 0.79 |
| ff | 27 | 0.6359 | 5.51e-13 | 1.19 | 0.4416 | 4.97e-15 | 0.58 |
| ff | 85 | 0.6402 | 1.02e-11 | 1.03 | 0.4849 | 1.03e-13 | 2.93 |

The straight line holds within 3 % over the operating window of both devices at every corner, against 15 to 68 % over the whole weak-inversion window. The pfet's operating kappa lies between 0.426 and 0.485, well under its window kappa of 0.51 to 0.65, and the nfet's between 0.626 and 0.640, under 0.668 to 0.671. Of these two fits the window fit predicts the cell's Gm0 better, so the operating-window fit did not replace it. In the run of `tests/size.test` on commit ad0919e the dc bench gave 175.19 nS on the schematic at tt and 27 C. The window fit's kappa predicts 172.91 nS (-1.3 %), and the operating-window kappa of 0.6353 would give 163.75 nS (-6.5 %). The test `sizing-symdiff_ota-24` holds that order. Both fits hold the source at the bulk, while in the cell the source sits about 0.39 V above it, where the kit's kappa at the same current is 0.669. The sizing's Gm prediction now takes that kappa from the operating-point table with the range model (see Range model), which predicts 179.14 nS (+2.3 %) and carries the effective ratio as well.

`tests/fit.test` fits synthetic sweeps with a known kappa and I0 (`tests/cases/fit/`, written by `synthetic.tcl` there), checks that a window of 19 points fails and one of 20 passes, runs the tool through a stand-in ngspice to count the runs at once, and holds the kappa and I0 of both fits at tt and 27 C against a hand calculation from two points of the raw sweep.

## Output conductance

`amiflatgm early` runs `benches/fit/early.spice` once at tt and 27 C. It holds one nfet_01v8 of W = 2 um with its gate and drain at vdd/2 and its source set for 5 nA, an input unit's share of Ib = 20 nA, and one pfet_01v8 of W = 2 um with its source at vdd, its drain at vdd/2 and its gate set for the load's 10 nA. At lengths of 1, 2, 4, 8 and 16 um the bench steps each drain by 20 mV either side and writes the output conductance, and the tool writes it with the Early voltage id/gds into a table. The committed table is `benches/fit/early.tsv`, and `make test` measures it afresh into `build/fit/early.tsv` for sign-off's rebuilt check. A run whose log holds an error or a failed measurement fails, because ngspice still exits with 0 when a `meas` finds no crossing, and the rows would then belong to another operating point.

| L (um) | nfet gds (nS) | nfet Early voltage (V) | pfet gds (nS) | pfet Early voltage (V) |
|---|---|---|---|---|
| 1 | 1.074 | 4.65 | 0.364 | 27.5 |
| 2 | 0.996 | 5.02 | 0.171 | 58.6 |
| 4 | 0.678 | 7.37 | 0.177 | 56.6 |
| 8 | 0.855 | 5.85 | 0.093 | 108 |
| 16 | 0.788 | 6.34 | 0.077 | 130 |

The table is the committed one. The CI run of commit 46fbd80 measured it afresh and found it equal. The output conductance does not fall steadily with length, and `tests/early.test` holds the nfet at 4 um and the pfet at 8 um against the kit model's own gds in an operating-point run of the device within 5 % (ratios 0.999 and 0.989 in that CI run).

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
| XM1, XM2 | input pair | four units of W = 1 um, L = 4 um each |
| XM3, XM4 | diffusors | two units each |
| XM5, XM6 | tails | W = 1 um, L = 8 um |
| XM7, XM8 | mirror load | W = 5 um, L = 8 um |

The sizing tool writes the netlist `cells/symdiff_ota/symdiff_ota.spice`, the xschem symbol and schematic and the parameter file `symdiff_ota.params` beside it (see Sizing the cell). Each names the command that wrote it in its first line. Edit the tool, not the views, and run `make cell` and then `make decks`, because every bench deck carries a copy of the cell. The layout script `layout/symdiff_ota.tcl` reads every device size from that netlist, so a change to the netlist reaches the layout with `make layout`.

The datasheet `doc/symdiff_ota.md` gives the cell's ports, operating conditions, figures at every corner and a plot of Gm against the differential input.

## Layout check

The layout script places the input and diffusor units in a two-row common-centroid array, with a dummy at each end of every row, inside a closed p+ guard ring on `vss`. The mirror sits in an n-well inside an n+ ring on `vdd`. `make check-layout` runs `layout/check_layout.py` with `$PYTHON_EXE` on the GDS, and `make test` runs it after the layout. It fails when either ring is missing or open anywhere, when the members of a matched group (`--group inputs=XM1,XM2 --group diffusors=XM3,XM4`) do not share one centroid within one 5 nm grid step, or when a row does not end on both sides in a device whose gate lies on the net of its ring. A GDS that is missing, empty or not a GDS fails too, as does a run with no matched group or a gate that lies outside every device instance, where the row and dummy checks could not see it. The centroids come from the instance names that the layout script writes (row, device and unit), and the nets from the check's own connectivity from poly and diffusion to metal 3.

`tests/layout.test` draws the cell in a folder of its own after patches to a copy of the layout script: the ring removed (`tests/faults/guard_ring_missing.patch`), one gap of 0.4 um cut in the ring's diffusion, the diffusors placed side by side in both rows, one diffusor unit moved by 10 nm and by 20 nm, the left dummies left untied, and one nfet painted flat in the top cell. The check must pass the clean cell and the 10 nm move and fail every other case. With the diffusors side by side it reports an offset of 5.180 um, equal to the unit pitch that the test reads from the instance placements in the GDS.

## Benches

The testbenches are xschem schematics under `benches/symdiff_ota/`, netlisted to the plain ngspice decks committed beside them. `signoff` runs the decks with the extracted cell at every corner of the specification. In each bench the shared bias is a diode-connected nfet of the tail size fed with Ib/2.

| Bench | Set-up | Figures |
|---|---|---|
| op | inputs and output at vdd/2 | `idd_na`, the current in the cell's vdd pin |
| dc | output at vdd/2, differential input swept over +/-100 mV in 0.5 mV steps | `gm0_ns`, the zero-input Gm, `flat_mv`, the input on the worse side up to which Gm stays within 10 % of `gm0_ns`, and `vos_sys_mv`, the input nearest zero at which the output current crosses zero, interpolated between steps and printed only when the sweep crosses |
| offset | unity-gain follower with inp at vdd/2 | `vos_mv`, the output less the input, printed only when the follower's output resistance is positive, that is when its loop is negative |
| gain | inp at vdd/2 with a 1 V AC signal, the output fed back to inn through a 1 TH inductor and inn held at AC ground by 1 F | `av_db`, the gain from inp to out at 1 Hz, printed only when it does not invert |
| gmtool | as dc, swept over +/-5 mV, then the post script `benches/symdiff_ota/gmtool.tcl` | `gm0_ns`, and `gm_error_pct`, the measured against the parameter file's prediction for the corner's process and temperature, (measured - predicted) / predicted in percent |

`signoff` runs the offset bench with 40 fixed-seed mismatch samples at each corner and judges their standard deviation. The stretch row `offset_mean` of `signoff/symdiff_ota.toml` reports the mean of the same samples at each corner, the systematic offset, and gates nothing. signoff prints it as a note of the spec check and writes it per corner to `build/signoff/symdiff_ota/spec/values.csv`. In the gain bench the feedback path holds the operating point at DC and is open at 1 Hz, so the output is unloaded.

The follower of the offset bench ties inn to out, so an input unit whose drain was moved from out to inn changes none of its figures. The specification's systematic_offset row therefore reads `vos_sys_mv` of the open-loop dc bench, within +/-5 mV. `tests/benches.test` holds it against stand-ins of known crossing (+3 and -3 mV, 0.2 mV between two steps, the nearer of two crossings on either side, 99.75 mV just inside the sweep's end and 100.25 mV just past it, which prints nothing), and on the real cell at tt against a second run that finds the output current of opposite signs 0.05 mV either side of the printed 0.118 mV (-8.76 and +8.76 pA in the CI run of commit e731f2f).

The gm_vs_tool row has a bench of its own, so that a post script that fails voids only its own figure and never those of dc. The post script reads `gm0_ns` from the run's `run.log` and the prediction from `cells/symdiff_ota/symdiff_ota.params`, and it exits non-zero and prints no figure when either is missing, repeated or not a number, or when the file holds no prediction for the corner.

The sweep testbench `benches/symdiff_ota/gmsweep.sch` is the dc bench over +/-200 mV in 0.1 mV steps, and it writes the Gm curve of each run to a file. `make gm-plot` runs it at the five corners with `signoff sim signoff/sweeps/symdiff_ota.toml gmsweep`, a configuration that includes the cell's, and draws `doc/symdiff_ota_gm.png` with `doc/plots/gm_vs_vdm.tcl`. It needs gnuplot (the Debian package gnuplot-nox), which CI does not install, because CI never draws the plot. `make benches` netlists the sweep deck with the others, so the rebuilt check covers it. `tests/gmplot.test` holds the script's reading of the sweep files, and its range against a hand value on a curve of 1/cosh^2 with the narrower side on either hand.

To run one bench while you design, use `signoff sim signoff/symdiff_ota.toml dc --corner tt`, and add `--schematic` to simulate the schematic netlist instead of the extracted one.

## Range model

The closed form takes an nfet's current to go as exp((kappa VG - VS)/Ut), so that the source of an input device couples exactly as strongly as a diffusor conducts near VDS = 0. The kit's nfet does not. At the cell's operating point its forward current goes as exp((kappa VG - sigma VS)/Ut) with sigma of 0.80 to 0.83, while a diffusor conducts rho times the saturated current over Ut, with rho of 0.87 to 0.96 (the committed `benches/fit/point.tsv`, which the CI run of commit 9eeadc8 found equal to a fresh run). rho lies under 1 because the saturated current still rises with the drain voltage (at tt and 27 C the fit device carried 0.955 of its current at VDS = 0.5 V with VDS at 0.2 V), and an input runs with about 0.5 V across it. To first order the diffusors then act as a ratio of m rho / sigma, which at a drawn 0.5 is 0.548 to 0.581. This is the gap that the design review measured: the circuit behaves as if its ratio were higher than drawn, so its range is narrower, and at m = 0.25 the closed form's Gm peak above +10 % does not appear.

`amiflatgm point` runs `benches/fit/nfet_point.spice` at every process and temperature, at each supply of 1.62, 1.8 and 1.98 V, and writes `benches/fit/point.tsv` (45 rows). The bench holds the nfet fit device (W = 2 um, L = 4 um) with its gate and drain at vdd/2 and raises the source until the device carries 5 nA, the current density of a unit in the cell at Ib = 20 nA, which puts the source where the cell's tail node sits (0.389 V at tt, 27 C and 1.8 V against 0.386 V in the cell's op bench). It then steps the source, the gate and the drain by a few millivolts to give sigma, kappa and rho. It also holds a tail as the cell's (W = 1 um, L = 8 um) mirrored from a diode at 10 nA, with its drain at that source, and a diode-connected load as the cell's (W = 5 um, L = 8 um) at 10 nA from vdd, and it gives the tail's current over its share (`tail_ratio`), the load's drain, which is the cell's d1 (`load_v`), and the device's current with its drain on d1 over that with its drain at vdd/2. The rows at 1.8 V are the ones the sizing and the scheme cells take. The corrected model is the closed form at the effective ratio m rho / sigma, with that kappa and the corner's Ut. It serves the band range, the target check and the Gm0 prediction only. The flatness solve keeps the paper's closed form, so the cell stays at 2:4, and the parameter file names the model and gives the corrected band range, effective ratio and G''(0)/G(0) of the drawn ratio (`range_corrected`).

`tests/point.test` holds sigma against a second simulation that finds the gate voltage for 5 nA at two source voltages, so that sigma / kappa is the gate shift per volt of source (0.81525 against 0.81527 at tt and 27 C in the CI run of commit 9eeadc8), and rho against the channel current 1 mV above the source (0.9219 against 0.9204). `tests/size.test` holds the corrected range at tt and 27 C within 5 % of the dc bench on the schematic, where the closed form is not. The supply-aware model is the tool's model for the ratio sweep, the crossings and the scheme study. It takes the corrected model at the operating point of the corner's own supply, with the gate at vdd/2, and adds two effects that the design review's finding P11 found one at a time on the schematic. The tails run under their share at low supply, because their drains sit at the source, below the reference diode's gate, so Gm0 takes `tail_ratio`. The input device on d1 and its twin on the output see different drains, and a drain that scales a device's current acts as a gate shift of Ut/kappa times the log of that scale. Worked through the circuit's node equations at zero input, that shift is exactly the input offset for each of the six schemes, because the input on that side drives the device alone, or, for symmetric diffusors, because the diffusors' share cancels. So the curve's centre lies at -Ut/kappa ln(I(d1)/I(vdd/2)) (`center_mv`, +1.17 mV at ss, -20 C and 1.62 V, where the cell's output current crosses zero at +1.26 mV), and the band is read from G(0) on the worse side of the centred curve. The sizing keeps the corrected model at 1.8 V, so the committed cell and its parameter file stay as they were. `tests/point.test` holds the centre, the tail ratio and the load's drain against the cell at ss, -20 C and 1.62 V, and `tests/band.test` holds the centred band and MMGR range of the plain pair against hand forms.

The corrected model was found by testing one effect at a time on the schematic at tt and 27 C, with one-off ngspice decks made from the committed dc bench deck (unchanged since commit ad0919e) and not kept. Ideal tail currents moved the range from 53.5 to 53.5 mV and an ideal mirror with both drains held at vdd/2 to 54.0 mV, so neither the tails' output resistance nor the drain voltages explain the gap. The kappa at the cell's source voltage is 0.669, close to the window fit's 0.671, so kappa does not explain the gap either (the operating-window fit with the source at the bulk, 0.635, would widen the range). sigma and rho do.

## Ratio sweep

`make ratio-sweep` holds the tool's closed form against the circuit away from the committed ratio. It writes the cell with the tool's netlist view at the ratios 1:4, 3:10, 1:3, 2:5, 2:4, 3:5, 2:3 and 7:10 (diffusor to input units, with the committed unit, tails and load), runs the testbench `benches/ratio_sweep/dcspan.sch` on each at the five corners of the specification with plain ngspice, `JOBS` runs at once, and compares the measured band range and Gm0 with the closed form at the fitted nfet kappa and Ut of each corner and with the corrected model at the corner's operating point. The testbench is the dc bench with its span taken from a `.csparam`, set to +/-250 mV in 0.1 mV steps, and it also reports whether each side left the band and how far Gm rose over its zero-input value. The report is `doc/ratio_sweep.md`, with the figures in `doc/ratio_sweep.tsv` and the plot `doc/ratio_sweep.png`, and the runs stay in `build/ratio_sweep/`. In the sweep of commit 321fdae the closed form missed the circuit's range by -56.9 % (1:4 at ff_cold) to +15.3 % (3:10 at ff_hot), and by up to +15.3 % for m from 0.3 to 0.7. The corrected model missed by -2.9 to +4.5 % over all 40 lines, 1:4 included, and its Gm0 by at most +6.7 %, where the closed form's missed by up to -10.0 %. In the sweep of commit a77ba6e the supply-aware model missed the range by -3.7 to +2.6 % over all 40 lines (worst -3.7 % at 2:3 at ff_hot) and Gm0 by at most +2.6 % (2:3 at ss_cold), against +4.5 % and +6.7 % for the corrected model in the same run. The target needs gnuplot, and `tests/ratio_sweep.test` holds its reading and scoring without running ngspice.

## The low-pass filter

`gmc_lowpass` is the two-integrator loop of two `symdiff_ota` cells. x1 drives n1 from vin and vout, x2 drives vout from n1 and vout, C1 loads n1 and C2 loads vout, both with their bottom plates on vss. Its transfer function is 1 / (1 + s C1/Gm + s^2 C1 C2/Gm^2), so f0 = Gm / (2 pi sqrt(C1 C2)) and Q = sqrt(C2/C1).

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground, and the bottom plate of every capacitor |
| vin | input | signal around the common mode vdd/2 |
| vout | output | low-passed signal on C2's top plate; every figure is for vout unloaded, and a load adds to C2, so buffer vout |
| nbias | input | the reference current of the trim array, whose diode-connected units form the cells' tail gate line |
| trim0 to trim4 | input | static trim code, each pin at vdd for 1 or at vss for 0, trim0 the least significant |

`amiflatgm filter` sizes it from the cell's parameter file, a cutoff (`--cutoff`, 1000 Hz) and a Q (`--q`, 0.707). It takes the cell's predicted Gm0 at tt and 27 C, computes C1 = Gm / (2 pi f0 Q) and C2 = Q^2 C1, and realises both as whole numbers of one square `sky130_fd_pr__cap_mim_m3_1` unit of at most 30 um. The counts keep n2/n1 nearest Q^2 with the fewest units, and the unit's side, on a 0.01 um grid, then sets f0. The capacitance of a unit comes from the kit's MiM model, the area capacitance and width shrink of `parameters_cap_nom.spice` (2 fF/um2 and 0.15 um), and the capacitor corners from `parameters_cap_high.spice` and `parameters_cap_low.spice`. `--max-units` (64) bounds the units, and a cutoff that would need more fails with the capacitance it needs. `make filter-views` writes the netlist, symbol, schematic and parameter file to `build/views/gmc_lowpass/`, and `make filter-cell` copies them over `cells/gmc_lowpass/`. The netlist holds the two cells as two instances, every capacitor unit on a line of its own and the trim array's devices.

The filter's benches feed `nbias` from a current proportional to absolute temperature, the trim array's reference at 27 C, and hold the trim pins at the nominal code. With that bias Gm follows kappa alone, and the tool predicts each corner's cutoff from the cell's Gm0 at that process and temperature, scaled by the absolute temperature over 300.15 K, and from the unit's capacitance at that capacitor corner. The bias trim of a corner is the ratio of Ib that would bring its cutoff to 1 kHz, because Gm is proportional to Ib.

### Trim

The cutoff is proportional to the cells' tail current, so the filter trims that current. The trim sits on the reference side and draws nothing from vdd (design review DR19): the reference current enters `nbias` and flows into an array of diode-connected nfet units that forms the cells' tail gate line. The tails then carry the reference times the tail's current over a unit's, divided by the array's width in units. Three units are always on, and bit k of the five is a stack of 2^(4-k) units in series behind an nfet switch whose gate is the pin trimk. Every unit is W = 1 um, L = 20 um, the tail's width and the longest single device of the kit's models, so no narrow or over-long device sets the small bits. The operating-point table gives the unit's current against the tail's and each stack's against one unit (a stack of 2 carries 0.541 of a unit, not 0.5, at tt and 27 C), and `amiflatgm filter` sizes the array from those weights. It must cover the predicted bias trims, 0.8623 to 1.1590, and also what the extracted wiring takes off the cutoff (up to 5.1 %) and 3 % each way for its own weights, which comes to 0.8364 to 1.2579. No step may exceed 4 % of Ib. The fewest units win, then the least reference, on a 0.5 nA grid. The result is 3 fixed units and 5 bits, 34 units in all, a reference of 17.0 nA at 27 C, a range of 0.8009 to 1.3478 of Ib and a greatest step of 3.28 %. The nominal code, 15, gives 0.99867 of Ib. The parameter file gives the array and each corner's predicted code.

The trim bench (`benches/gmc_lowpass/trim.sch`, the row `cutoff_trimmed`) finds the code once, as a production test would. It first reads the corner's supply, common mode and temperature off the circuit. It then sets 27 C, 1.8 V and 0.9 V by `option temp` and `alter`, runs an ac analysis at each of the 32 codes, changing the code with `alter` on the pins' sources and never with a reset (design review DR21), and keeps the cutoff nearest 1 kHz, the lower code on a tie. It then holds that code at the corner's own values, prints `trim_code` and `fc_hz` and writes the held response into its run folder as `trimmed.txt`, which `make filter-plots` draws. `tests/filterbench.test` runs it at ss, -20 C and 1.62 V on the filter, where every analysis of the search logs 27 C, 1.8 V and 0.9 V and the last ones the corner's values. It holds the code against the ac bench run at every code (both give 14 there, and the same held cutoff, 945.954 Hz). It also runs the bench on stand-ins whose best code lies at either end, on two codes equally near 1 kHz, and on one that never falls 3 dB, which prints no figure.

`bin/amiflatgm filter` printed this sizing on commit f635b35, and it is the committed `cells/gmc_lowpass/gmc_lowpass.params`.

| Item | Value |
|---|---|
| Gm0 at tt and 27 C | 179.14 nS |
| C1, C2 | 40.33 pF, 20.16 pF |
| units | 24 for C1 and 12 for C2, each 28.83 um by 28.83 um and 1.6797 pF |
| realised f0 and Q | 1000.20 Hz (+0.020 %) and 0.70711 (+0.015 %) |

| Corner | Predicted f0 (Hz) | Bias trim |
|---|---|---|
| tt | 1000.2 | 0.9998 |
| ss_cold | 968.4 | 1.0327 |
| ss_hot | 1020.6 | 0.9798 |
| ff_cold | 973.8 | 1.0269 |
| ff_hot | 1025.4 | 0.9752 |
| ss_cold_caphigh | 862.8 | 1.1590 |
| ff_hot_caplow | 1159.8 | 0.8623 |

The filter's testbenches are xschem schematics under `benches/gmc_lowpass/`, netlisted like the cell's. Each holds vin around the common mode vdd/2.

| Bench | Set-up | Figures |
|---|---|---|
| ac | AC of 1 V on vin, 1 Hz to 100 kHz at 200 points a decade | `dc_gain_db` at 1 Hz, `fc_hz`, the first point 3.01 dB under it, interpolated in log frequency, and `peaking_db`, the greatest gain less the gain at 1 Hz |
| thd | 100 mVpp sine at 200 Hz on vin, 5 periods to settle and 5 analysed | `thd_pct`, from a DFT of harmonics 1 to 9 over the 5 periods on a 10 us grid |
| op | vin at vdd/2, vout free, a 0 V probe between the supply and the block's vdd pin | `idd_na`, the current into the block's vdd pin, and `vos_mv`, vout less vin in mV |
| trim | as ac, with the code searched at 27 C, 1.8 V and 0.9 V and then held at the corner | `trim_code` and `fc_hz`, the trimmed cutoff |

In the op bench the PTAT source of the shared bias hangs on the supply ahead of the probe, so the diode's Ib/2 is left out of `idd_na`, as in the cell's op bench. The filter's specification judges five binding rows after extraction at all seven corners:

| Row | Figure | Limit |
|---|---|---|
| passband_gain | `ac.dc_gain_db` | -0.5 to +0.5 dB |
| peaking | `ac.peaking_db` | at most 0.5 dB |
| supply_current | `op.idd_na` | at most 60 nA |
| bias_delivered | `op.idd_na` | at least 30 nA |
| output_offset | `op.vos_mv` | -5 to +5 mV |

The cutoff, the trimmed cutoff and the THD are stretch rows. signoff prints a stretch row's miss as a note and signs the block off on its binding rows, so each stretch miss at a corner is listed as a row of its own, `amiflatgm:filter:ROW:CORNER`, with its figure. After the filter's sign-off, `make test` runs `bin/amiflatgm stretch`, which reads the run's `build/signoff/gmc_lowpass/spec/values.csv` and fails when a miss has no row, when a listed row now meets its window (a stale row), when a row does not give the run's figure to two decimals, or when a figure is missing or comes from the schematic. A stretch row that no bench measures yet must be named as `row NAME` by an own row, and that own row is stale once a bench measures the row. `tests/stretch.test` holds the command on made-up runs, with figures at and just past each limit.

`tests/filterbench.test` holds `fc_hz` against an RC stand-in (994.70 against 994.72 Hz), `peaking_db` against a stand-in of Q = 1 (1.24938 against 1.24939 dB), `thd_pct` against stand-ins with a known cubic term (1.03093 %) and square term (1.0 %), `idd_na` against an 18 Mohm stand-in (100 nA, with the bias current left out, in the CI run of commit 92ff14d), and the reference at -20, 27 and 85 C against 17 nA (T + 273.15)/300.15. `vos_mv` is held against stand-ins that hold vout 3 mV above and below vin (3 and -3 mV within 1 uV), and the filter at tt gives -0.121 mV on the schematic (the CI run of commit e731f2f). With one cell's tail cut open (`tests/cases/filterbench/tail_open.patch`) the filter draws 29.92 nA at tt and 24.45 nA at ss, -20 C, under the bias_delivered row's 30 nA. It also runs the ac bench on the real filter at tt with C1 and C2 swapped by the planted fault's patch. In the CI run of commit 92ff14d the peaking was 3.572 dB against the hand value of 3.590 dB for Q = sqrt(2), and the half-power point moved out by 1.4133 against the hand sqrt(2), because f0 is unchanged. A stand-in that never falls 3 dB in the sweep prints no `fc_hz`, so signoff fails the run. `signoff run signoff/gmc_lowpass.toml` runs in CI. Signoff checks DRC, LVS and extraction of the filter's layout (see Filter layout) and runs its benches on the extracted netlist. The figures at every corner, on the schematic and after extraction, are in `doc/gmc_lowpass.md`.

The untrimmed prediction spans 862.8 to 1159.8 Hz, against the plan's estimate of 837 to 1168 Hz, so only the two capacitor corners leave the 900 to 1100 Hz window, and a trim of Ib from 0.862 to 1.159 would bring every corner to 1 kHz. `tests/filter.test` holds C1, C2, the unit's capacitance and the realised and predicted cutoffs against hand calculations, and the unit's capacitance against an ngspice AC run of one unit at tt (1.67968 pF from both).

## Filter layout

`layout/gmc_lowpass.tcl` draws the filter from its netlist, which `netlist::read_block` in `layout/netlist.tcl` reads, and `make layout` runs it after the cell's script. It reads `build/gds/symdiff_ota.gds` and places that cell twice as a subcell, x1 on the left and x2 on the right, above a 6 by 6 array of one `sky130_fd_pr__cap_mim_m3_1` unit from the kit's generator. Every row of the array reads C1 C1 C2 C2 C1 C1, so the 12 units of C2 fill the two middle columns and both capacitors have their centroid at the centre of the array. The bank on vout always takes the middle columns, because the output drops onto them from the gap between the cells, so a netlist with C1 and C2 swapped (the planted fault `capacitor_swap`) is drawn as C2 C1 C1 C1 C1 C2. One m3 sheet on vss joins the bottom plates. The top plates of each column are strapped on m4 and joined by m4 buses above the array, and the C1 columns are joined again below it.

The cells keep their own guard rings, and a closed p+ tap ring on vss, 1.5 um outside everything else, surrounds the whole block. An m1 bar above the cells joins their n+ rings on vdd, and one below joins their p+ rings on vss and the block's ring, from which m1 fingers drop onto the m3 sheet. The cell uses metal up to m3, so its signal pins are reached on m4 through a via3 on the top track of each trunk. The output of x2 loops over its top to the gap between the cells, and both nbias tracks drop to one m2 line below the cells.

The trim array lies below the capacitors (`layout/trim.tcl`, which reads the array's devices from the netlist and refuses a chain it cannot follow). Its units are matched like the cell's pair. The rows are centred on the block's centre line, and each bit whose units are even in number fills rows of at most 6 units above a middle row and the same rows mirrored below it, so that bits 0 to 3 share one centroid at the array's centre: bit 0 on two rows of 4 on either side, bits 1, 2 and 3 on one row of 4, 2 and 1. The middle row holds the three fixed units with bit 4's single unit among them. A bit is one chain of units in series, joined source to drain on m1 within a row, that starts at nbias on its outermost upper row and snakes right to left, then left to right, through its rows; each turn runs on an m3 track in a channel beside the rows, so the chain's last row, the outermost lower one, ends at the right in the bit's switch. Every row ends at either side in a dummy unit whose gate, drain and source are tied on m1 to the p+ tap strip under the row, and a row with a switch ends in a switch-sized dummy after it. All the gates of a row sit on one m1 line that meets the m2 nbias spine at the left, which runs up the block's left side to the bias line, and a chain's first unit ties its drain to that line. Each switch's gate rises to an m3 trim line running down past the array. The switches' sources, the fixed units' sources and the tap strips reach an m2 vss spine at the right, which drops onto the block's ring. The array has 11 rows; in `make layout` on commit f27377b the script printed a bounding box of 194.33 um by 282.65 um (54927 um2) for the block, and that run's sign-off measured 55047 um2 on the GDS.

| Port | Layer | Place |
|---|---|---|
| vdd | m1 | left end of the bar above the cells |
| vss | m1 | left end of the bar below the cells |
| vin | m4 | left edge, level with the input trunk of x1 |
| vout | m4 | top of the output loop, between the cells |
| nbias | m2 | left end of the bias line |
| trim0 to trim4 | m3 | bottom end of each trim line, below the trim array |

Note that Magic extracts the m4 over each top plate as wiring capacitance to the m3 bottom plate, about 68 fF a unit (84.03 aF/um2 in the kit's tech file). The kit's Magic tech file orders the MiM plane after metal4, so the top plate between them shields nothing in the extraction. How much of that coupling the plate removes in silicon was not established here, so the tool does not allow for it and the extracted cutoff carries it. In the extracted netlist of the CI run of commit 9da7a48 all the capacitance on n1 adds up to 1.93 pF and on vout to 1.02 pF, 4.8 and 5.0 % of C1 and C2, so the cutoff is 4.1 to 5.1 % below that of the schematic at every corner, still with no peaking. `make check-layout` also runs `layout/check_layout.py` with `--cell symdiff_ota` on the filter's GDS, so the guard rings, centroids and dummies of the cell are checked as the filter places it. On the filter's own top cell the check finds the block's p+ ring around every NMOS device, and it fails there because the two cells' PMOS devices sit in two n+ rings rather than one. A third run checks the trim array alone: `--only 'trim[0-9]+_.*'` takes only the instances that the trim's layout names (`trimROW_DEVICE_UNIT` and `trimROW_dummy_SIDE`), judges the ring around their gates and the dummies at their rows' ends, and counts as stray any gate inside their bounding box that is not one of them. `--centred trim_bits=XMB0,XMB1,XMB2,XMB3` requires the four binary bits, of 16, 8, 4 and 2 units, to share one centroid within one grid step, and `--centred trim_middle=XMB0,XMF,XMB4:21.2` holds the three fixed units and the single unit of the least bit within one unit pitch of it, since the middle row of four units has no unit on its centre line.

## Corner crossings

The five corners of the specification pair the slow process with the low supply and the fast one with the high supply. `make crossings` runs every bench of both blocks once more at the crossings that the specification's ranges allow, on the extracted netlists. They are ss at -20 C and 1.98 V, ff at 85 C and 1.62 V, and sf and fs at -20 and 85 C with 1.62 and 1.98 V. The filter also runs ff at 85 C with the MiM capacitors high and ss at -20 C with them low, at both supplies. Those corners are defined in `signoff/crossings/symdiff_ota.toml` and `signoff/crossings/gmc_lowpass.toml`. Each file includes its block's own configuration, so every row of the block is judged at the crossings, and the cell's file adds the offset row with its 40 fixed-seed samples at every crossing. CI never runs these files.

The target calls `amiflatgm crossings`, which runs `signoff sim CONFIG BENCH --corner CORNER -j 1` for every bench at every corner of both files, the block's own corners included, at most `JOBS` at once. Each run has its own folder under `build/crossings/BLOCK/CORNER/BENCH`, and every deck runs ngspice on one thread. The tool prints each run as it starts and ends, reads back the figures and verdicts that signoff wrote, and writes `doc/crossings.md` and its plot `doc/crossings.png` with the command and the commit. The report gives every row's figure and its margin to the nearer limit at each crossing, the worst of each row, and the tool's predicted Gm0 and 10 % band range of the cell against the measured ones. A run that fails, a folder without figures and a garbled figure line stop the tool, and so does a miss at a crossing that `signoff/pending` does not list. You need the layouts of `make layout`, signoff, ngspice, gnuplot and git.

A crossing that misses a row is mended in the design, and the crossing then becomes a corner of the block's own configuration with its reason, so every locked row gates it in CI. A miss that is not mended keeps a row limited to that one corner in the crossing file (for example `cutoff_fs_cold_low`, with `corners = ["fs_cold_low"]`) and a row `amiflatgm:crossings:BLOCK:CORNER` in `signoff/pending` with its figure, while the block's own row goes on gating its own corners. `tests/crossings.test` holds the report's reading, margins, worst figures and predictions against made-up run folders, and checks both crossing files and the committed report.

## Releases

`make lef` runs `layout/lef.tcl` in Magic on each block's GDS and writes `build/lef/symdiff_ota.lef` and `build/lef/gmc_lowpass.lef`. Each abstract has the block's size and its pins on the metal and at the place of its port labels, and every other shape on li1 and metal is covered by an obstruction, so a digital floor plan can place the block as one piece. Both sign-off configurations hand the abstracts to signoff's lef check, which `make test` runs.

`make release` first refuses a tree with uncommitted changes, untracked files included. It then rebuilds the views, runs `signoff run --release` on both blocks and calls `amiflatgm release`, which refuses when either run was not a SIGNOFF PASS of a release run, when a view is missing or differs from the one that signoff judged, and while any row of `signoff/pending` stands. It names every reason. A stretch row of the filter (`amiflatgm:filter:ROW:CORNER`) or a crossing row (`amiflatgm:crossings:BLOCK:CORNER`) may stand only when its row of the specification carries an `out_of_reach` list, every record that the list names is committed, the figure still misses, and the pending row gives the figure of the last run to two decimals. For a crossing row that run is the one under `build/crossings`, so run `make crossings` first. Only the specification sets such a list, and a list in the project's own configuration does not count.

A release is written to `build/release/amiflatgm-VERSION/`, where VERSION is `git describe --always`, with its tarball `amiflatgm-VERSION.tar.gz` beside it. The tarball takes the commit's time and no owner, so one commit always gives the same bytes.

| File | Source |
|---|---|
| `BLOCK/BLOCK.gds` | `build/gds/`, as signoff judged it |
| `BLOCK/BLOCK.lef` | `build/lef/`, as signoff judged it |
| `BLOCK/BLOCK.spice` | the schematic netlist, `cells/BLOCK/` |
| `BLOCK/BLOCK_extracted.spice` | the netlist that sign-off extracted and simulated, `build/signoff/BLOCK/netlists/` |
| `BLOCK/BLOCK.sym`, `BLOCK/BLOCK.sch` | the xschem symbol and schematic, `cells/BLOCK/` |
| `BLOCK/BLOCK.params` | the parameter file, `cells/BLOCK/` |
| `BLOCK/BLOCK.md` and its pictures | the datasheet, `doc/` |
| `MANIFEST.sha256` | the SHA-256 sum of every other file, which `sha256sum -c MANIFEST.sha256` checks in the folder |

`tests/release.test` builds each case in a copy of the project with a repository of its own, so the committed lists are never edited.

## Results

Every document of the project is in `doc/`: the datasheets, the reports of the crossings and the ratio sweep, their plots, the scripts that draw the plots (`doc/plots/`) and the design review.

The figures of the extracted cell at the five corners of the specification, with their margins, are in the datasheet `doc/symdiff_ota.md`. They come from the CI run of a fresh clone of commit 8221f15, whose sign-off verdict was SIGNOFF PASS. The filter's are in `doc/gmc_lowpass.md`, from the CI run of a fresh clone of commit bbe6033, whose verdict was SIGNOFF PASS on the four binding rows. There the filter draws 32.59 to 48.11 nA from vdd, its gain at 1 Hz is -0.0503 to -0.0489 dB and its peaking at most 1.2e-05 dB, while the untrimmed cutoff misses its stretch window at ss_cold (885.11 Hz) and ss_cold_caphigh (792.23 Hz).

## Planted faults

The cell's configuration plants seven faults in a copy of the project and the filter's two, and each must fail a check that passes without it. The patches are under `tests/faults/`.

| Fault | Patch | Must fail |
|---|---|---|
| diffusor_width_x8 | both diffusors eight times wider in the cell netlist, so the layout follows and LVS still matches | spec:linear_range |
| tail_drain_open_bias | the drain of the output-side tail (XM6) left unwired in the layout script | spec:bias_delivered |
| tail_drain_open_lvs | the same patch | lvs |
| mmgr_swap | the tool judges the linear range against 1/MMGR | the equation tests (`make test-equations`) |
| guard_ring_missing | the p+ guard ring left out of the layout script | the layout check (`make check-layout`), which prints `no closed p+ guard ring around the NMOS devices` |
| unit_source_on_vss | one unit of XM2 with its source on vss, in the netlist and the layout alike (`tests/cases/review/unit_source_on_vss.patch`, a case of the design review) | spec:dc_gain |
| unit_drain_on_inn | one unit of XM2 with its drain on inn instead of out, in the netlist and the layout alike, which the offset bench's follower cannot see (design review DR30) | spec:systematic_offset |
| capacitor_swap | C1 and C2 swapped in the filter netlist, so the layout follows and Q rises to sqrt(2) at an unchanged f0 | spec:peaking of the filter |
| input_gate_on_source | one input unit of x1 with its gate on the cell's other source node s2 instead of vin, in the filter's netlist and in a layout of its own for x1, so LVS still matches (design review DR31) | spec:output_offset of the filter |

The CI run of a fresh clone of commit 8221f15 caught all six faults of the cell. The diffusor fault gave a linear range of 23 to 32.5 mV, the open tail drain a supply current of 12.56 to 13.28 nA and an LVS mismatch, the missing ring the check's message, and the reconnected unit a gain of -4.24 to +2.73 dB. With the unit's drain on inn, `signoff run signoff/symdiff_ota.toml --only drc,lvs,pex,spec` on a fresh clone of commit f20d349 with the patch applied matched LVS and met every other row, and gave a systematic offset of -12.94 to -19.80 mV at the five corners. The CI run of a fresh clone of commit bbe6033 caught the filter's capacitor swap, with a peaking of 3.562 to 3.579 dB against the hand value of 3.59 dB. `signoff run signoff/gmc_lowpass.toml --only faults` on a clone of commit 5ff28f3 caught both of the filter's faults, the gate on s2 with an output offset of -9.58 to -13.57 mV at the seven corners after extraction, against -1.15 to +1.03 mV clean, and no other row of the filter failed under it.

## Design review

The findings of the design review, with their severity and the test or run that covers each, are in `doc/design_review.rst`.

## Open items

`signoff/pending` lists every row of the specification that is not met yet and every part that is not built yet. A stretch row of the filter that misses at a corner of the specification has a row of its own, `amiflatgm:filter:ROW:CORNER`, which `bin/amiflatgm stretch` holds against the last sign-off run. `make test` prints the test misses listed there, and the test runner fails when a listed item already passes. `.ci/run` prints the whole list, every row with its reason, as the last lines of its output before the verdict of the run, whether the run passed or not. `tclsh tests/all.tcl -list` prints it in the same form, and it fails on a list that is missing or garbled.
