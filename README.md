# amiflatgm

amiflatgm sizes linearised subthreshold transconductors on SKY130 from the maximally flat equations of "Linearized Differential Transconductors in Subthreshold CMOS" (Furth and Andreou). It proves the sizing on two laid-out blocks: `symdiff_ota`, a symmetric-diffusor OTA with a mirror load, and `gmc_lowpass`, a second-order gm-C low-pass built from two of those cells. The blocks are meant for always-on audio sensing chips whose filters run from tens of nanoamps.

The sizing tool itself is still being written. Today the repository holds the cell `symdiff_ota`, sized by hand, with its layout, its benches and its sign-off configuration.

## Commands

Run both commands from the top of the repository.

| Command | What it does |
|---|---|
| `make` | draws the cell layout, netlists the testbenches and runs sign-off on the cell |
| `make test` | runs the tests, rebuilds the layout and the bench decks from source, and runs sign-off on the cell |

Other targets are `make layout` (writes `build/gds/symdiff_ota.gds`), `make benches` (netlists the xschem testbenches into `build/benches/`), `make decks` (copies those decks over the committed ones after you edit a testbench) and `make clean`.

## Tools

You need the SkyWater sky130A PDK under `$PDK_ROOT`, ngspice 45, Magic, netgen, xschem, KLayout, and Tcl 8.6 with tcltest and tcllib. `.ci/run` installs the Debian packages and runs `make test` with an empty home folder.

Sign-off is done by the `signoff` command, which must be on your path. It judges DRC, LVS, extraction and every row of the specification at every corner on the extracted netlist. Its last line is the verdict, and only `SIGNOFF PASS` means that a block is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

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

The configuration plants three faults in a copy of the project, and each must fail a check that passes without it. The patches are under `tests/faults/`.

| Fault | Patch | Must fail |
|---|---|---|
| diffusor_width_x8 | both diffusors eight times wider in the cell netlist, so the layout follows and LVS still matches | spec:linear_range |
| tail_drain_open_bias | the drain of the output-side tail (XM6) left unwired in the layout script | spec:bias_delivered |
| tail_drain_open_lvs | the same patch | lvs |

## Design review

The findings of the design review, with their severity and the test or run that covers each, are in `doc/design_review.rst`.

## Open items

`signoff/pending` lists every row of the specification that is not met yet and every part that is not built yet. `make test` prints the test misses listed there, and the test runner fails when a listed item already passes.
