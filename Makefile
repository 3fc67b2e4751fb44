# amiflatgm build and test

PDK ?= sky130A
KIT = $(PDK_ROOT)/$(PDK)/libs.tech
MAGICRC = $(KIT)/magic/$(PDK).magicrc
XSCHEMRC = $(KIT)/xschem/xschemrc

JOBS ?= 2
CELL = symdiff_ota
BENCHES = op dc offset gain gmtool
DECKS = $(BENCHES:%=build/benches/$(CELL)/%.spice)
SWEEPS = gmsweep
SWEEP_DECKS = $(SWEEPS:%=build/benches/$(CELL)/%.spice)
FILTER = gmc_lowpass
FILTER_DECKS = $(patsubst benches/$(FILTER)/%.sch,build/benches/$(FILTER)/%.spice,$(wildcard benches/$(FILTER)/*.sch))

.PHONY: all test test-equations time-schemes layout lef check-layout benches decks sweep-decks gm-plot ratio-sweep ratio-sweep-deck schemes topology-check crossings fits fit-table point point-table early early-table views cell scheme-views scheme-cells filter-views filter-cell filter-plots signoff release clean

all: layout benches signoff

# draw the cell and the filter from their netlists
layout: build/gds/$(CELL).gds build/gds/$(FILTER).gds

build/gds/$(CELL).gds: layout/$(CELL).tcl layout/netlist.tcl layout/draw.tcl cells/$(CELL)/$(CELL).spice
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(CELL).tcl < /dev/null
	test -s $@

# The filter places the cell's GDS as a subcell, so it is drawn after the cell
build/gds/$(FILTER).gds: layout/$(FILTER).tcl layout/trim.tcl layout/netlist.tcl layout/draw.tcl cells/$(FILTER)/$(FILTER).spice cells/$(CELL)/$(CELL).spice build/gds/$(CELL).gds
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(FILTER).tcl < /dev/null
	test -s $@

# write the LEF abstract of each block from its GDS
LEFS = build/lef/$(CELL).lef build/lef/$(FILTER).lef

lef: $(LEFS)

build/lef/%.lef: build/gds/%.gds layout/lef.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build/lef
	LEF_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl < /dev/null
	test -s $@

# check the guard rings, the matched pairs and the row-end dummies of the cell, alone and in the filter,
# and of the filter's trim array, whose binary bits share the array's centroid and whose middle row
# holds the fixed units and the least bit within one unit pitch of it
MATCHED = --group inputs=XM1,XM2 --group diffusors=XM3,XM4
TRIM_MATCHED = --only 'trim[0-9]+_.*' --centred trim_bits=XMB0,XMB1,XMB2,XMB3 --centred trim_middle=XMB0,XMF,XMB4:21.2

check-layout: build/gds/$(CELL).gds build/gds/$(FILTER).gds
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set"; exit 1; }
	$(PYTHON_EXE) layout/check_layout.py build/gds/$(CELL).gds $(MATCHED)
	$(PYTHON_EXE) layout/check_layout.py build/gds/$(FILTER).gds --cell $(CELL) $(MATCHED)
	$(PYTHON_EXE) layout/check_layout.py build/gds/$(FILTER).gds $(TRIM_MATCHED)

# netlist the testbenches into build/benches
# The sweep decks are netlisted too, because the rebuilt check of sign-off
# compares every committed deck of the cell with a fresh one.
benches: $(DECKS) $(SWEEP_DECKS) $(FILTER_DECKS)

# netlist only the sweep testbenches, which sign-off and CI never simulate
sweep-decks: $(SWEEP_DECKS)

build/benches/$(CELL)/%.spice: benches/$(CELL)/%.sch cells/$(CELL)/$(CELL).sym cells/$(CELL)/$(CELL).sch benches/netlist.sh
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build/benches/$(CELL)
	benches/netlist.sh $< $@

build/benches/$(FILTER)/%.spice: benches/$(FILTER)/%.sch cells/$(FILTER)/$(FILTER).sym cells/$(FILTER)/$(FILTER).sch cells/$(CELL)/$(CELL).sym cells/$(CELL)/$(CELL).sch benches/netlist.sh
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build/benches/$(FILTER)
	benches/netlist.sh $< $@

# copy freshly netlisted decks over the committed ones
decks: benches
	cp $(DECKS) $(SWEEP_DECKS) benches/$(CELL)/
	cp $(FILTER_DECKS) benches/$(FILTER)/

# fit the device model at every process and temperature, JOBS runs at once
fits: build/fit/fits.tsv

build/fit/fits.tsv: benches/fit/nfet_01v8.spice benches/fit/pfet_01v8.spice lib/amiflatgm/fit.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	bin/amiflatgm fit --jobs $(JOBS) --out $@

# copy a fresh fit table over the committed one
fit-table: fits
	cp build/fit/fits.tsv benches/fit/fits.tsv

# measure the operating point of the input-side nfet at every process and temperature
point: build/fit/point.tsv

build/fit/point.tsv: benches/fit/nfet_point.spice lib/amiflatgm/point.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	bin/amiflatgm point --out $@

# copy a fresh operating-point table over the committed one
point-table: point
	cp build/fit/point.tsv benches/fit/point.tsv

# measure the output conductance of the unit devices at tt and 27 C
early: build/fit/early.tsv

build/fit/early.tsv: benches/fit/early.spice lib/amiflatgm/early.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	bin/amiflatgm early --out $@

# copy a fresh output conductance table over the committed one
early-table: early
	cp build/fit/early.tsv benches/fit/early.tsv

# size the cell from the committed tables, verify it on transistors and write its views to build/views
# The verification runs the ratio sweep's dc bench at fifteen corners, JOBS runs at once, cached in build/verify.
VIEWS = $(CELL).sym $(CELL).sch $(CELL).spice $(CELL).params
SIZING = --target 40 --mmgr 0.9 --ib 20e-9 --vdd-low 1.62 --vdd-high 1.98

views: $(VIEWS:%=build/views/$(CELL)/%)

$(VIEWS:%=build/views/$(CELL)/%) &: benches/fit/fits.tsv benches/fit/early.tsv benches/fit/point.tsv benches/ratio_sweep/dcspan.spice $(wildcard lib/amiflatgm/*.tcl)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	bin/amiflatgm size $(SIZING) --jobs $(JOBS) --folder build/verify --out build/views/$(CELL)

# copy freshly sized views over the committed cell
cell: views
	cp $(VIEWS:%=build/views/$(CELL)/%) cells/$(CELL)/

# size a cell of every scheme of the paper from the committed cell's devices, with its bias bench,
# and of every scheme with a free ratio a second cell, NAME_band, at the ratio that band sizing takes
# without a target; each of those is verified at fifteen corners, JOBS runs at once, cached in build/verify
SCHEMES = basic_pair diode_degeneration single_diffusor symmetric_diffusors two_pairs three_pairs
BAND_SCHEMES = single_diffusor symmetric_diffusors two_pairs three_pairs

scheme-views:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	for scheme in $(SCHEMES); do \
	    bin/amiflatgm size --scheme $$scheme --out build/views/schemes/$$scheme \
	        --bench build/benches/schemes/$$scheme.spice || exit 1; \
	done
	for scheme in $(BAND_SCHEMES); do \
	    bin/amiflatgm size --scheme $$scheme --sizing band --jobs $(JOBS) --folder build/verify \
	        --out build/views/schemes/$${scheme}_band --bench build/benches/schemes/$${scheme}_band.spice || exit 1; \
	done

# copy freshly sized scheme cells and benches over the committed ones
scheme-cells: scheme-views
	for cell in $(SCHEMES) $(BAND_SCHEMES:%=%_band); do \
	    mkdir -p cells/schemes/$$cell benches/schemes && \
	    cp build/views/schemes/$$cell/* cells/schemes/$$cell/ && \
	    cp build/benches/schemes/$$cell.spice benches/schemes/ || exit 1; \
	done

# size the low-pass from the committed cell's parameter file
FILTER_VIEWS = $(FILTER).sym $(FILTER).sch $(FILTER).spice $(FILTER).params

filter-views: $(FILTER_VIEWS:%=build/views/$(FILTER)/%)

$(FILTER_VIEWS:%=build/views/$(FILTER)/%) &: cells/$(CELL)/$(CELL).params $(wildcard lib/amiflatgm/*.tcl)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	bin/amiflatgm filter --out build/views/$(FILTER)

# copy freshly sized views over the committed filter
filter-cell: filter-views
	cp $(FILTER_VIEWS:%=build/views/$(FILTER)/%) cells/$(FILTER)/

# draw the filter's Bode plots from its last sign-off run, and a picture of its layout
# The trimmed plot holds the corners where the untrimmed cutoff misses its window.
TRIMMED_PLOT_CORNERS = ss_cold ss_cold_caphigh ff_hot_caplow

filter-plots: build/gds/$(FILTER).gds
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set"; exit 1; }
	tclsh doc/plots/bode.tcl --runs build/signoff/$(FILTER) --png doc/$(FILTER)_bode.png
	tclsh doc/plots/bode.tcl --runs build/signoff/$(FILTER) --bench trim --corners "$(TRIMMED_PLOT_CORNERS)" \
	    --title "gain from vin to vout after extraction, trimmed at 27 C and 1.8 V and held" --png doc/$(FILTER)_bode_trimmed.png
	$(PYTHON_EXE) doc/plots/layout_png.py build/gds/$(FILTER).gds doc/$(FILTER)_layout.png

# sweep Gm against differential input at every corner and plot it, JOBS runs at once
gm-plot: layout
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	signoff sim signoff/sweeps/$(CELL).toml gmsweep -j $(JOBS) --out build/sweeps/gmsweep
	tclsh doc/plots/gm_vs_vdm.tcl --sweeps build/sweeps/gmsweep --png doc/$(CELL)_gm.png

# sweep the diffusor ratio at every corner and report it against the tool, JOBS runs at once
# The report, its table and its plot are written to doc, outside CI.
ratio-sweep:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	bin/amiflatgm ratio-sweep --jobs $(JOBS) --folder build/ratio_sweep --out doc/ratio_sweep.md

# measure every scheme cell at the five corners and report it against the paper and the tool, JOBS runs at once
# The report, its table and its plot are written to doc, outside CI.
schemes:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	bin/amiflatgm schemes-study --jobs $(JOBS) --folder build/schemes-study --out doc/schemes.md

# hold the topology command's picks against the scheme cells, JOBS runs at once
# The report and its tables are written to doc, outside CI.
topology-check:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	bin/amiflatgm topology-check --jobs $(JOBS) --folder build/topology-check --out doc/topology.md

# run every bench of both blocks at the corner crossings and report them, JOBS runs at once
# The report and its plot are written to doc, outside CI.
crossings: layout
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	bin/amiflatgm crossings --jobs $(JOBS) --folder build/crossings --out doc/crossings.md

# netlist the ratio sweep testbench over its committed deck
ratio-sweep-deck:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	benches/netlist.sh benches/ratio_sweep/dcspan.sch benches/ratio_sweep/dcspan.spice "make ratio-sweep-deck"

# The filter's stretch misses after extraction must each stand in signoff/pending with its figure
signoff: layout lef benches fits point early views scheme-views filter-views
	signoff run signoff/$(CELL).toml
	signoff run signoff/$(FILTER).toml
	bin/amiflatgm stretch --config signoff/$(FILTER).toml --run build/signoff/$(FILTER)

# cut a release of both blocks into build/release, refused while a row of signoff/pending stands
# Both sign-off runs go on past a failure, so that the release names every reason at once.
# Each old report is removed first, so that a run that writes none is never read as passed.
release:
	bin/amiflatgm release --stage tree
	$(MAKE) layout lef benches fits point early views scheme-views filter-views
	rm -f build/signoff/$(CELL)/report.json build/signoff/$(FILTER)/report.json
	-signoff run signoff/$(CELL).toml --release
	-signoff run signoff/$(FILTER).toml --release
	bin/amiflatgm release

test:
	tclsh tests/all.tcl
	rm -rf build/gds build/lef build/benches build/fit build/views
	$(MAKE) layout lef check-layout benches fits point early views scheme-views filter-views
	signoff run signoff/$(CELL).toml
	signoff run signoff/$(FILTER).toml
	bin/amiflatgm stretch --config signoff/$(FILTER).toml --run build/signoff/$(FILTER)

# run only the scheme equation tests
test-equations:
	tclsh tests/all.tcl -files equations.test

# time the scheme table on one core
time-schemes:
	taskset -c 0 tclsh tests/time_schemes.tcl

clean:
	rm -rf build
