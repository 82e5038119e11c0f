# mudlark-phase build.  `make` builds everything and runs the typical-corner loop;
# `make check` is the project's test: signoff run, whole, on each configuration in signoff/.
SHELL      := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT is not set: the folder that holds the ihp-sg13g2 kit)
endif
PDK        := ihp-sg13g2
export PDK_ROOT PDK
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS      := bias_gen dco_dac dco_core tap_buf phase_sel pointer mod_counter cycle_counter bbpd out_buf
NETLISTS   := $(patsubst %,build/xschem/%.spice,$(CELLS))
CONFIGS    := $(wildcard signoff/*.toml)
# signoff/crossings.toml (mudlark's configuration with the crossings of the specification's
# ranges) is run by hand, once, before the corners count as closed: not part of the test
CONFIGS    := $(filter-out %.limits.toml signoff/crossings.toml,$(CONFIGS))
CORNER     ?= tt

.PHONY: all netlists rtl test-rtl loop loop-full check clean logic-synth test-logic layout test-spur
all: netlists rtl loop

# The test: the spur measurement's own test, then signoff run, whole, on each configuration in
# signoff/ (only SIGNOFF PASS is signed off; SIGNOFF OPEN means every miss is on signoff/pending),
# and beside them the divider's short test on the design (the pointer fault's own test, which
# signoff runs on the patched copy: it must pass here).
# Builds everything first. The configurations run side by side (the drawn core's takes about 4
# minutes beside mudlark's hour), each into build/check/NAME.log, printed whole when all have
# ended; the target fails when any signoff run does (SIGNOFF FAIL or ERROR).
check: netlists rtl layout test-spur
	@mkdir -p build/check; pids=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config (build/check/$$name.log)"; \
	    signoff run $$config > build/check/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "== the divider's short test on the design (build/check/divider_short.log)"; \
	bash benches/divider/short.sh build/check/divider_short > build/check/divider_short.log 2>&1 & \
	pids="$$pids $$!"; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; cat build/check/$$(basename $$config .toml).log; \
	done; \
	echo "== the divider's short test on the design (the pointer fault's own test)"; \
	cat build/check/divider_short.log; \
	exit $$status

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

# ---- the drawn DCO core: layout/dco_core.tcl in Magic (batch) writes build/layout/dco_core.gds
# (and dco_core.mag, magic.log); the GDS is built, never committed.  A script that stops early
# leaves no GDS, and the rule fails.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/dco_core.gds

build/layout/dco_core.gds: layout/dco_core.tcl
	mkdir -p build/layout
	rm -f $@
	: > build/layout/stdin.txt
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dco_core.tcl < build/layout/stdin.txt \
	    > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep -q '^dco_core.tcl: wrote' build/layout/magic.log && test -s $@ || \
	    { tail -20 build/layout/magic.log; echo "layout: no GDS written"; exit 1; }

# The loop filter for XSPICE d_cosim (Icarus through ivlng): the decks' .model card reads
# $ROOT/build/rtl/dlf_cosim.vvp.
DLF_SRC := rtl/dlf.sv rtl/dlf_cosim.sv
rtl: build/rtl/dlf_cosim.vvp

build/rtl/dlf_cosim.vvp: $(DLF_SRC) | build/rtl
	iverilog -g2012 -o $@ $(DLF_SRC)

build/rtl:
	mkdir -p $@

# Self-checking Icarus bench of the loop filter: signs, rails, gear gains, preset, reset.
test-rtl: build/rtl/dlf_tb.vvp
	vvp -n $< | tee build/rtl/dlf_tb.log
	grep -q '^dlf_tb failures = 0$$' build/rtl/dlf_tb.log

build/rtl/dlf_tb.vvp: rtl/dlf.sv tests/dlf_tb.sv | build/rtl
	iverilog -g2012 -o $@ rtl/dlf.sv tests/dlf_tb.sv

# ---- The logic, mudlark_ctrl (rtl/): unit bench, reset test, synthesis ----
CTRL_SRC := rtl/reset_sync.sv rtl/cdc_sync.sv rtl/fb_monitor.sv rtl/mudlark_regs.sv rtl/freq_calc.sv \
            rtl/lock_detect.sv rtl/mudlark_seq.sv rtl/dlf.sv rtl/mudlark_ctrl.sv

# The logic's directed self-checking unit bench (tests/ctrl_tb.sv) and its Icarus reset test
# (tests/ctrl_reset_tb.sv, unknown_outputs = 0).  Each vvp exits non-zero on a failure.
test-logic: build/rtl/ctrl_tb.vvp build/rtl/ctrl_reset_tb.vvp
	vvp -n build/rtl/ctrl_tb.vvp | tee build/rtl/ctrl_tb.log; exit $${PIPESTATUS[0]}
	grep -q '^ctrl_tb failures = 0$$' build/rtl/ctrl_tb.log
	vvp -n build/rtl/ctrl_reset_tb.vvp | tee build/rtl/ctrl_reset_tb.log; exit $${PIPESTATUS[0]}
	grep -q '^unknown_outputs = 0$$' build/rtl/ctrl_reset_tb.log

build/rtl/ctrl_tb.vvp: $(CTRL_SRC) tests/ctrl_tb.sv | build/rtl
	iverilog -g2012 -o $@ $(CTRL_SRC) tests/ctrl_tb.sv

build/rtl/ctrl_reset_tb.vvp: $(CTRL_SRC) tests/ctrl_reset_tb.sv | build/rtl
	iverilog -g2012 -o $@ $(CTRL_SRC) tests/ctrl_reset_tb.sv

# The taps bench with the fine DAC's linearity deck on each of its 16 mismatch samples (the find
# dco_dac_mismatch: dac_dnl_min_lsb a sample); CI's signoff run leaves that deck out.
.PHONY: taps-dnl
taps-dnl: netlists layout
	TAPS_DNL=1 signoff sim signoff/mudlark.toml taps --samples 16 --out build/taps-dnl -j 4

# The test of the fractional spur's measurement (tests/spur_test.sh: the known case with the loop
# open, a missing and a garbled tap-error file); about 10 CPU-seconds.
test-spur:
	bash tests/spur_test.sh

# doc/spur_spectrum.png from one taps bench sample's run folder (its spur part's records):
# `make spur-plot SPUR_RUN=DIR SPUR_LABEL="bench, sample, commit, folder"`.
.PHONY: spur-plot
spur-plot:
	python3 benches/taps/plot_spur.py $(SPUR_RUN) doc/spur_spectrum.png "$(SPUR_LABEL)"

# The logic bench through signoff (the bench around the model and the reset test, no corners):
# failures and unknown_outputs.  `make logic-params RUN=DIR COMMIT=C` rewrites its parameter
# file tests/cases/logic_params_tt.txt from a model bench run folder at tt (its spec/model/tt)
# made at commit C.
.PHONY: logic-bench logic-params
logic-bench:
	signoff sim signoff/mudlark.toml logic --out build/logic-bench -j 1

logic-params:
	@test -n "$(RUN)" -a -n "$(COMMIT)" || { echo "give RUN=<the model bench's run folder at tt> COMMIT=<its commit>"; exit 1; }
	python3 benches/logic/make_params.py $(RUN) tests/cases/logic_params_tt.txt --run-name $(RUN) \
	    --commit $(COMMIT)

# Yosys (read_slang) onto sg13g2_stdcell, typical corner: prints cells, latches (0 required),
# flops and area; the netlist goes to build/logic/.  abc needs a short TMPDIR and a TERM.
logic-synth: $(CTRL_SRC) rtl/synth.tcl
	mkdir -p build/logic
	TMPDIR=/tmp TERM=xterm yosys -q -l build/logic/synth.log -c rtl/synth.tcl

# The loop bench at one corner through signoff (band run, step run on the analog top,
# behavioural settling run; see benches/loop/run.sh).
loop: netlists rtl
	signoff sim signoff/mudlark.toml loop --corner $(CORNER) --out build/loop/$(CORNER) -j 1

# The whole transistor loop (mudlark_analog: pre-run part, then settling from its presets
# with a 100 ps phase error, ended once settled and held 30 cycles): hours a corner, so a
# make target whose result is recorded in doc/loop_full_tt.md.  Run outside signoff, with
# the corner header of benches/loop/header.sh.
LOOP_FULL := build/loop-full/$(CORNER)
loop-full: netlists rtl
	mkdir -p $(LOOP_FULL)
	bash benches/loop/header.sh $(CORNER) > $(LOOP_FULL)/header.spice
	cat $(NETLISTS) > $(LOOP_FULL)/cells.spice
	bash benches/loop/run.sh full --corner $(CORNER) --header $(CURDIR)/$(LOOP_FULL)/header.spice \
	    --netlist $(CURDIR)/$(LOOP_FULL)/cells.spice --work $(CURDIR)/$(LOOP_FULL) \
	    2>&1 | tee $(LOOP_FULL)/result.txt; exit $${PIPESTATUS[0]}

# ---- the model (benches/model, model/*.sv): the model bench at one corner through signoff
# (block decks, fit, the real-number model around the RTL, the noise budget), and a compile
# check of the model with the logic.
MODEL_SV := model/mudlark_model_pkg.sv model/bias_gen.sv model/dco_dac.sv model/dco_core.sv \
            model/tap_buf.sv model/phase_sel.sv model/pointer.sv model/mod_counter.sv \
            model/cycle_counter.sv model/bbpd.sv model/out_buf.sv model/mudlark_model.sv
.PHONY: model model-build
model: netlists
	signoff sim signoff/mudlark.toml model --corner $(CORNER) --out build/model/$(CORNER) -j 1

model-build: build/rtl/model_cases.vvp
build/rtl/model_cases.vvp: $(MODEL_SV) $(CTRL_SRC) benches/model/cases.sv | build/rtl
	iverilog -g2012 -o $@ $(MODEL_SV) $(CTRL_SRC) benches/model/cases.sv

clean:
	rm -rf build

# ---- The logic's flow: mudlark_ctrl through the kit's stock OpenROAD flow ($FLOW_HOME), corners
# slow and fast, 5 % derate (flow/config.mk, flow/constraint.sdc), into build/flow; `make
# flow-bench` runs the flow bench through signoff (timing by corner, violations, power).
export FLOW_HOME
.PHONY: flow flow-bench
flow:
	bash flow/run.sh build/flow

flow-bench:
	signoff sim signoff/mudlark.toml flow --out build/flow-bench -j 1
