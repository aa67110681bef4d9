CELLS := term limiter tail_dac rectifier ptat ztat slope_dac summer follower filter
NETLISTS := $(CELLS:%=build/xschem/%.spice)

export PDK := ihp-sg13g2

# xschem needs a writable .xschem under HOME, and fails now and then when many start at once
XSCHEM := HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists layout sweep test signoff schematic-figures plots clean
.DELETE_ON_ERROR:

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem build/home/.xschem
	cd xschem && $(XSCHEM) -o ../build/xschem $*.sch > /dev/null
	@grep -q '^\.subckt $* ' $@ || (echo "no subcircuit in $@"; rm -f $@; exit 1)

# the drawn core, and the schematic that lvs compares it with (core.spice and its leaves in one file)
layout: build/layout/core.gds build/layout/core.spice build/layout/core.pex.spice

build/layout/core.gds: layout/core.tcl layout/pcell.py
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/core.tcl > magic.log 2>&1
	@test -s $@ || (tail -20 build/layout/magic.log; exit 1)

build/layout/core.spice: spice/core.spice build/xschem/term.spice build/xschem/limiter.spice build/xschem/rectifier.spice
	@mkdir -p build/layout
	cat $^ > $@

# magic's extraction, each transistor's fingers joined into one device as the schematic draws it
build/layout/core.pex.spice: build/layout/core.gds build/layout/core.spice layout/reduce.tcl
	signoff extract -D extraction= signoff/core.toml core
	tclsh layout/reduce.tcl build/extracted/core.spice $@

sweep: netlists
	signoff sim signoff/moult.toml law --corner tt --samples 0
	tclsh benches/transfer.tcl build/signoff/moult.sim.law/spec/law/tt/run.log

test:
	tclsh tests/all.tcl

# the real-number model's power sweep, run as vvp build/model/sweep.vvp +params=FILE
.PHONY: model
model: build/model/sweep.vvp

build/model/sweep.vvp: model/sweep.sv model/moult.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ model/sweep.sv model/moult.sv

# the production trim on the model of each process, at 27 C and 3.3 V, into the committed code table, from the
# model_law bench, which runs it on its reference block runs; the trim_codes row fails while the committed codes
# are stale, which this target mends, so sign-off's status is ignored and codes.tcl fails on any run that printed
# no codes
.PHONY: trim
trim: netlists
	-signoff sim signoff/moult.toml model_law --corner tt,slow_hot,fast_cold --samples 0 -j 3 --out build/trim
	tclsh trim/codes.tcl build/trim/spec/model_law > build/trim/codes.spice
	mv build/trim/codes.spice trim/codes.spice

signoff: netlists
	signoff run signoff/moult.toml

# the rows on the extracted core, run again on the schematic for the README's second table
schematic-figures: netlists layout
	signoff sim signoff/moult.toml law step ripple s11 --schematic --samples 0 --out build/signoff/schematic

# the committed plots, from the last whole sign-off run, and the drawn core
plots: layout
	tclsh doc/plotdata.tcl build/signoff/moult/spec build/plots
	gnuplot doc/plots.gp
	$(PYTHON_EXE) doc/layout.py build/layout/core.gds doc/core.png $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# crossed corners outside sign-off, two runs at a time and the longest first
.PHONY: crossed
crossed: netlists
	@mkdir -p build/crossed
	( echo "law-ss_cold_low_bcs ss_cold_low_bcs law"; \
	  for corner in ss_cold_low_bcs sf_cold_low fs_cold_low ff_hot_low_bcs; do echo "startup_slow-$$corner $$corner startup_slow"; done; \
	  echo "vce-ff_cold_high_wcs ff_cold_high_wcs vce"; \
	  echo "law-ff_hot_low_wcs ff_hot_low_wcs law"; \
	  echo "law-ff_hot_high_wcs ff_hot_high_wcs law"; \
	  for corner in ss_cold_low_bcs ff_cold_high_wcs sf_cold_low fs_cold_low ff_hot_low_bcs ff_hot_low_wcs ss_hot_low_bcs ff_hot_high_wcs sf_hot_low fs_hot_low sf_typical fs_typical; do \
	    echo "$$corner $$corner limiter startup loops supply s11"; \
	  done ) \
	| xargs -P 2 -L 1 sh -c 'out=build/crossed/$$0 corner=$$1; shift; /usr/bin/time -f "cpu_s = %U + %S" -o $$out.time signoff sim crossed/crossed.toml "$$@" --corner $$corner -j 2 --out $$out > $$out.log 2>&1 || { status=$$?; echo "$$out: exit status $$status"; exit $$status; }'; \
	status=$$?; grep -H '^row ' build/crossed/*.log | grep -v ' met on '; exit $$status

clean:
	rm -rf build

# slope and intercept at the band's ends and centre, at tt on the extracted core. A row missed at the band's
# ends is a figure here, not a failure, so signoff's status is ignored and the script fails on a run that lacks a level
.PHONY: frequencies
frequencies: netlists
	-signoff sim signoff/moult.toml law --corner tt --samples 0 --at frf=0.7g,1.95g,2.7g -j 2 --out build/signoff/frequencies
	tclsh doc/frequencies.tcl build/signoff/frequencies/spec

# the datasheet's table of electrical characteristics, from the last whole sign-off run
.PHONY: characteristics
characteristics:
	tclsh doc/characteristics.tcl build/signoff/moult/spec/values.csv doc/characteristics.rst
