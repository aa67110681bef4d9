CELLS := term limiter tail_dac rectifier ptat ztat slope_dac summer follower filter
NETLISTS := $(CELLS:%=build/xschem/%.spice)

export PDK := ihp-sg13g2

# xschem needs a writable .xschem under HOME, and fails now and then when many start at once
XSCHEM := HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists layout sweep test signoff plots clean

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem build/home/.xschem
	cd xschem && $(XSCHEM) -o ../build/xschem $*.sch > /dev/null
	@grep -q '^\.subckt $* ' $@ || (echo "no subcircuit in $@"; rm -f $@; exit 1)

# the drawn core, and the schematic that lvs compares it with (core.spice and its leaves in one file)
layout: build/layout/core.gds build/layout/core.spice

build/layout/core.gds: layout/core.tcl layout/pcell.py
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/core.tcl > magic.log 2>&1
	@test -s $@ || (tail -20 build/layout/magic.log; exit 1)

build/layout/core.spice: spice/core.spice build/xschem/term.spice build/xschem/limiter.spice build/xschem/rectifier.spice
	@mkdir -p build/layout
	cat $^ > $@

sweep: netlists
	signoff sim signoff/moult.toml slope --corner tt --samples 0
	tclsh benches/transfer.tcl build/signoff/moult.sim.slope/spec/slope/tt/run.log

test:
	tclsh tests/all.tcl

signoff: netlists
	signoff run signoff/moult.toml

# the committed plots, from the last whole sign-off run
plots:
	tclsh doc/plotdata.tcl build/signoff/moult/spec build/plots
	gnuplot doc/plots.gp

clean:
	rm -rf build
