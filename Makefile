# mudlark-phase build.  `make` builds everything and runs the typical-corner loop;
# `make check` is the project's test: signoff run, whole, on each configuration in signoff/.
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PDK        := ihp-sg13g2
export PDK_ROOT PDK
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS      := bias_gen dco_dac dco_core tap_buf phase_sel pointer mod_counter cycle_counter bbpd out_buf
NETLISTS   := $(patsubst %,build/xschem/%.spice,$(CELLS))
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))
CORNER     ?= tt

.PHONY: all netlists rtl loop check clean
all: netlists rtl loop

netlists: $(NETLISTS)

# xschem writes the top cell's .subckt and .ends as comments; the build keeps them as cards
# so that a netlist is a plain subcircuit file for hand-run decks too.
build/xschem/%.spice: xschem/%.sch | build/xschem
	@mkdir -p "$$HOME/.xschem"
	cd build/xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.xschem.spice $(CURDIR)/$<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    build/xschem/$*.xschem.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; exit 1; }

build/xschem:
	mkdir -p $@

clean:
	rm -rf build
