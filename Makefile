CELLS := term limiter tail_dac rectifier ptat ztat slope_dac summer follower filter
NETLISTS := $(CELLS:%=build/xschem/%.spice)

export PDK := ihp-sg13g2

# xschem needs a writable .xschem under HOME, and fails now and then when many start at once
XSCHEM := HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists sweep test signoff plots clean

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem build/home/.xschem
	cd xschem && $(XSCHEM) -o ../build/xschem $*.sch > /dev/null
	@grep -q '^\.subckt $* ' $@ || (echo "no subcircuit in $@"; rm -f $@; exit 1)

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
