# Mamvo build, tests and sign-off

SHELL := bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build

LEAVES := mamvo_pfd mamvo_bias mamvo_cp mamvo_lf mamvo_vco_stage mamvo_d2s mamvo_div23 mamvo_obuf
NETLISTS := $(LEAVES:%=$(BUILD)/spice/%.spice)

# xschem wants a writable ~/.xschem, which an empty HOME lacks
XSCHEM_HOME := $(abspath $(BUILD)/xschem-home)
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists rtl test test-rtl test-rtl-long signoff clean loop-full-tt loop-preset-ss plots

all: netlists rtl

# NETLISTS
netlists: $(NETLISTS)

$(BUILD)/spice/%.spice: xschem/%.sch xschem/nfet.sym xschem/pfet.sym xschem/xschemrc
	@mkdir -p $(dir $@) $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o $(abspath $(dir $@)) --netlist_filename $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "missing symbol in $<"; rm -f $@; exit 1; }

# RTL
# The modulator bench runs in both simulators. Icarus is about 200 times slower, so it checks the same
# cases over fewer samples; Verilator runs the full 10^6 a case, and test-rtl-long runs 10^8.
RTL := rtl/mamvo_mash.sv rtl/mamvo_ratio_map.sv rtl/mamvo_modulator.sv
RTL_BENCH := tests/rtl/mamvo_mash_tb.sv
ICARUS_BENCH := $(BUILD)/rtl/icarus/mamvo_mash_tb.vvp
VERILATOR_BENCH := $(BUILD)/rtl/verilator/Vmamvo_mash_tb

rtl: $(ICARUS_BENCH) $(VERILATOR_BENCH)

$(ICARUS_BENCH): $(RTL) $(RTL_BENCH)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(RTL) $(RTL_BENCH)

$(VERILATOR_BENCH): $(RTL) $(RTL_BENCH)
	@mkdir -p $(dir $@)
	verilator --binary --timing -Wall --timescale 1ns/1ps -j 2 --top-module mamvo_mash_tb -Mdir $(dir $@) $(RTL) $(RTL_BENCH) >$(dir $@)build.log

test-rtl: rtl
	vvp -n $(ICARUS_BENCH) +samples=50000 | tee $(BUILD)/rtl/icarus.log
	@grep -q '^BENCH PASS' $(BUILD)/rtl/icarus.log
	$(VERILATOR_BENCH) | tee $(BUILD)/rtl/verilator.log
	@grep -q '^BENCH PASS' $(BUILD)/rtl/verilator.log

test-rtl-long: rtl
	$(VERILATOR_BENCH) +samples=100000000 | tee $(BUILD)/rtl/verilator-long.log
	@grep -q '^BENCH PASS' $(BUILD)/rtl/verilator-long.log

clean:
	rm -rf $(BUILD)

# TESTS
test: netlists test-rtl
	$(PYTHON) -m pytest -q tests

# SIGNOFF
signoff: all
	$(SIGNOFF) run signoff/mamvo.toml

# LONG RUNS
# Runs past the sign-off bench limit, at one corner each, outside signoff; their results are recorded in
# doc/runs.rst, failures too.
LONG := $(BUILD)/long

loop-full-tt: all
	@mkdir -p $(LONG)
	$(PYTHON) bench/mamvo_bench.py loop-full tt $(LONG)/loop-full-tt 2>&1 | tee $(LONG)/loop-full-tt.log

loop-preset-ss: all
	@mkdir -p $(LONG)
	$(PYTHON) bench/mamvo_bench.py loop-preset ss $(LONG)/loop-preset-ss 2>&1 | tee $(LONG)/loop-preset-ss.log

# PLOTS
# doc/plots/lock_tt.png comes from the loop bench's settling run at tt, so run the loop bench first.
LOOP_RUN := $(BUILD)/signoff/mamvo/spec/loop/tt/settle

plots:
	@mkdir -p doc/plots
	$(PYTHON) bench/plot_lock.py $(LOOP_RUN) doc/plots/lock_tt.png
