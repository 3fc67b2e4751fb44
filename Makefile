# amiflatgm build and test

PDK ?= sky130A
KIT = $(PDK_ROOT)/$(PDK)/libs.tech
MAGICRC = $(KIT)/magic/$(PDK).magicrc
XSCHEMRC = $(KIT)/xschem/xschemrc

JOBS ?= 2
CELL = symdiff_ota
BENCHES = op dc offset gain
DECKS = $(BENCHES:%=build/benches/$(CELL)/%.spice)

.PHONY: all test test-equations time-schemes layout benches decks fits fit-table signoff clean

all: layout benches signoff

# draw the cell from its netlist
layout: build/gds/$(CELL).gds

build/gds/$(CELL).gds: layout/$(CELL).tcl layout/netlist.tcl cells/$(CELL)/$(CELL).spice
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(CELL).tcl < /dev/null
	test -s $@

# netlist the testbenches into build/benches
benches: $(DECKS)

build/benches/$(CELL)/%.spice: benches/$(CELL)/%.sch cells/$(CELL)/$(CELL).sym cells/$(CELL)/$(CELL).sch benches/netlist.sh
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build/benches/$(CELL)
	benches/netlist.sh $< $@

# copy freshly netlisted decks over the committed ones
decks: benches
	cp $(DECKS) benches/$(CELL)/

# fit the device model at every process and temperature, JOBS runs at once
fits: build/fit/fits.tsv

build/fit/fits.tsv: benches/fit/nfet_01v8.spice benches/fit/pfet_01v8.spice lib/amiflatgm/fit.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	bin/amiflatgm fit --jobs $(JOBS) --out $@

# copy a fresh fit table over the committed one
fit-table: fits
	cp build/fit/fits.tsv benches/fit/fits.tsv

signoff: layout benches fits
	signoff run signoff/$(CELL).toml

test:
	tclsh tests/all.tcl
	rm -rf build/gds build/benches build/fit
	$(MAKE) layout benches fits
	signoff run signoff/$(CELL).toml

# run only the scheme equation tests
test-equations:
	tclsh tests/all.tcl -files equations.test

# time the scheme table on one core
time-schemes:
	taskset -c 0 tclsh tests/time_schemes.tcl

clean:
	rm -rf build
