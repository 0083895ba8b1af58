# Mamvo build, tests and sign-off

SHELL := bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
SIGNOFF ?= signoff
PYTHON_EXE ?= /opt/eda/bin/python3
FLOW_HOME ?= /opt/orfs/flow
BUILD := build

LEAVES := mamvo_pfd mamvo_bias mamvo_cp mamvo_lf mamvo_vco_stage mamvo_d2s mamvo_div23 mamvo_obuf \
	mamvo_div_inv mamvo_div_driver mamvo_div_nand mamvo_div_nand3 mamvo_div_or mamvo_div_start_state \
	mamvo_div_clock_gate mamvo_div_flop
NETLISTS := $(LEAVES:%=$(BUILD)/spice/%.spice)

# xschem wants a writable ~/.xschem, which an empty HOME lacks
XSCHEM_HOME := $(abspath $(BUILD)/xschem-home)
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists rtl lint model-lib flow flow-layout layout-plot bench-model test test-rtl test-rtl-long signoff clean loop-full-tt \
	loop-preset-ss noise-check-tt jitter-spread-tt plots wireload wireload-runs wireload-report crossed crossed-runs \
	crossed-report tuning datasheet

all: netlists rtl model-lib flow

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
CTRL_RTL := $(sort $(wildcard rtl/*.sv))
RTL_BENCH := tests/rtl/mamvo_mash_tb.sv
ICARUS_BENCH := $(BUILD)/rtl/icarus/mamvo_mash_tb.vvp
VERILATOR_BENCH := $(BUILD)/rtl/verilator/Vmamvo_mash_tb
RESET_BENCH := $(BUILD)/rtl/icarus/mamvo_ctrl_reset_tb.vvp
SPREAD_BENCH := $(BUILD)/rtl/icarus/mamvo_ssc_tb.vvp

rtl: $(ICARUS_BENCH) $(VERILATOR_BENCH) $(RESET_BENCH) $(SPREAD_BENCH)

$(ICARUS_BENCH): $(RTL) $(RTL_BENCH)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(RTL) $(RTL_BENCH)

$(VERILATOR_BENCH): $(RTL) $(RTL_BENCH)
	@mkdir -p $(dir $@)
	verilator --binary --timing -Wall --timescale 1ns/1ps -j 2 --top-module mamvo_mash_tb -Mdir $(dir $@) $(RTL) $(RTL_BENCH) >$(dir $@)build.log

$(RESET_BENCH): $(CTRL_RTL) tests/rtl/mamvo_ctrl_reset_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(CTRL_RTL) tests/rtl/mamvo_ctrl_reset_tb.sv

lint:
	verilator --lint-only -Wall --top-module mamvo_ctrl $(CTRL_RTL)

$(SPREAD_BENCH): rtl/mamvo_ssc.sv rtl/mamvo_divide.sv tests/rtl/mamvo_ssc_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

test-rtl: rtl lint
	vvp -n $(RESET_BENCH) | tee $(BUILD)/rtl/reset.log
	@grep -q '^BENCH PASS' $(BUILD)/rtl/reset.log
	vvp -n $(SPREAD_BENCH) | tee $(BUILD)/rtl/spread.log
	@grep -q '^BENCH PASS' $(BUILD)/rtl/spread.log
	vvp -n $(ICARUS_BENCH) +samples=50000 | tee $(BUILD)/rtl/icarus.log
	@grep -q '^BENCH PASS' $(BUILD)/rtl/icarus.log
	$(VERILATOR_BENCH) | tee $(BUILD)/rtl/verilator.log
	@grep -q '^BENCH PASS' $(BUILD)/rtl/verilator.log

# MODEL LIBRARY
# The Verilated mamvo_ctrl and its C interface in one shared library, which the model calls through
# ctypes. Everything is compiled with -fPIC -O3 -fno-semantic-interposition. Without the last, every call
# between the library's own functions goes through the PLT and none is inlined, which cost the logic about a
# sixth of its instructions. The object folder is built afresh, since the Verilated makefile does not see a
# change of flags.
MODEL_OBJ := $(BUILD)/model/obj
MODEL_LIB := $(BUILD)/model/libmamvo_ctrl.so
VERILATOR_ROOT := $(shell verilator --getenv VERILATOR_ROOT)
MODEL_OPT := -O3 -fno-semantic-interposition
MODEL_FLAGS := OPT_FAST="$(MODEL_OPT)" OPT_SLOW="$(MODEL_OPT)" OPT_GLOBAL="$(MODEL_OPT)"

model-lib: $(MODEL_LIB)

$(MODEL_LIB): $(CTRL_RTL) model/ctrl_lib.cpp
	@rm -rf $(MODEL_OBJ)
	@mkdir -p $(MODEL_OBJ)
	verilator --cc -Wall --top-module mamvo_ctrl -Mdir $(MODEL_OBJ) -CFLAGS -fPIC $(CTRL_RTL) >$(BUILD)/model/build.log
	$(MAKE) -j 2 -C $(MODEL_OBJ) -f Vmamvo_ctrl.mk $(MODEL_FLAGS) Vmamvo_ctrl__ALL.a libverilated.a >>$(BUILD)/model/build.log
	$(CXX) -std=c++17 -shared -fPIC $(MODEL_OPT) -I$(MODEL_OBJ) -I$(VERILATOR_ROOT)/include -I$(VERILATOR_ROOT)/include/vltstd \
	  model/ctrl_lib.cpp $(MODEL_OBJ)/Vmamvo_ctrl__ALL.a $(MODEL_OBJ)/libverilated.a -pthread -o $@

# LAYOUT
# The stock OpenROAD flow on asap7 under build/flow, then the slack at each library corner and the power from a
# gate-level run of the routed netlist. ORFS's make and the script's own checks redo only what changed.
flow:
	@mkdir -p $(BUILD)/flow
	/usr/bin/time -f '%U %S %e' -o $(BUILD)/flow/flow.time tclsh flow/mamvo_ctrl.tcl

# The layout and its corner slacks without the activity run and power, for the layout fault's copy
flow-layout:
	@mkdir -p $(BUILD)/flow
	tclsh flow/mamvo_ctrl.tcl layout

test-rtl-long: rtl
	$(VERILATOR_BENCH) +samples=100000000 | tee $(BUILD)/rtl/verilator-long.log
	@grep -q '^BENCH PASS' $(BUILD)/rtl/verilator-long.log

clean:
	rm -rf $(BUILD)

# TESTS
test: netlists test-rtl
	$(PYTHON) -m pytest -q tests

# MODEL SPEED
# One 33 ms temperature ramp of the model at 4.0 GHz through the Verilated logic, with a ring and pump of the
# plan's figures, so that it needs no simulation.
bench-model: netlists model-lib
	$(PYTHON) bench/model_speed.py

# SIGNOFF
signoff: all
	$(SIGNOFF) run signoff/mamvo.toml

# LONG RUNS
# Runs past the sign-off bench limit, at one corner each, outside signoff; their results are recorded in
# doc/runs.rst, failures too. So are tuning (under PLOTS) and the sweeps wireload and crossed (under SWEEPS).
LONG := $(BUILD)/long

loop-full-tt: all
	@mkdir -p $(LONG)
	$(PYTHON) bench/mamvo_bench.py loop-full tt $(LONG)/loop-full-tt 2>&1 | tee $(LONG)/loop-full-tt.log

loop-preset-ss: all
	@mkdir -p $(LONG)
	$(PYTHON) bench/mamvo_bench.py loop-preset ss $(LONG)/loop-preset-ss 2>&1 | tee $(LONG)/loop-preset-ss.log

# The ring noise's cross-check, which binds no row: one transient of the ring with seeded trrandom sources sized
# from .noise, against the estimate from the kicks, at tt.
noise-check-tt: all
	@mkdir -p $(LONG)
	$(PYTHON) bench/mamvo_bench.py noise-check tt $(LONG)/noise-check-tt 2>&1 | tee $(LONG)/noise-check-tt.log

# Jitter with spreading on, a model figure that binds no row: the model bench's ring and pump fits at tt, one
# simulation at a time, then the model at 4.0 GHz against an ideal clock that follows the spread profile, and
# the same with spreading off.
JITTER_SPREAD := $(LONG)/jitter-spread-tt

jitter-spread-tt: all
	@mkdir -p $(LONG)
	echo $(COMMIT) >$(JITTER_SPREAD).commit
	/usr/bin/time -f '%U %S %e' -o $(JITTER_SPREAD).time $(PYTHON) bench/mamvo_bench.py jitter-spread tt $(JITTER_SPREAD) 2>&1 \
	  | tee $(JITTER_SPREAD).log

# PLOTS
# doc/plots/lock_tt.png comes from the loop bench's settling run at tt, and doc/plots/phase_noise_tt.png from the
# noise bench's phase-noise table at tt, so run those benches first. doc/plots/tuning_tt.png comes from the
# tuning run, every eighth band over the window at tt, with the covers at ss and ff from the ring bench's runs
# in the last sign-off run.
LOOP_RUN := $(BUILD)/signoff/mamvo/spec/loop/tt/settle
NOISE_RUN := $(BUILD)/signoff/mamvo/spec/noise/tt
TUNING := $(LONG)/tuning-tt

tuning: all
	@mkdir -p $(LONG)
	echo $(COMMIT) >$(TUNING).commit
	/usr/bin/time -f '%U %S %e' -o $(TUNING).time $(PYTHON) bench/mamvo_bench.py tuning tt $(TUNING) 2>&1 | tee $(TUNING).log

# doc/plots/ctrl_layout.png comes from the flow's final GDS.
layout-plot: flow
	@mkdir -p doc/plots
	$(PYTHON_EXE) bench/plot_layout.py $(BUILD)/flow/results/asap7/mamvo_ctrl/base/6_final.gds \
	  $(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp doc/plots/ctrl_layout.png

plots: tuning layout-plot
	@mkdir -p doc/plots
	$(PYTHON) bench/plot_lock.py $(LOOP_RUN) doc/plots/lock_tt.png
	$(PYTHON) bench/plot_phase_noise.py $(NOISE_RUN) doc/plots/phase_noise_tt.png
	$(PYTHON) bench/plot_tuning.py $(TUNING)/runs/tuning.csv $(SIGNOFF_RUN) "tuning run of commit $$(cat $(TUNING).commit)" \
	  "$(BASE_RUN)" doc/plots/tuning_tt.png

# SWEEPS
# Outside CI, at most three runs side by side, one folder a run under build/sweeps, then a report of the runs.
# wireload: every bench that has corners, at the corners of its rows, with cwire = 0.3 fF for layout.
# crossed: each block's shortest bench at four crossed cases of devices, temperature, supply and passives.
# The model bench runs two simulations at once, so its runs go after the others, one at a time.
# A bench that fails is recorded and reported; the reports name the last sign-off run as BASE_RUN.
SWEEPS := $(BUILD)/sweeps
SIGNOFF_RUN := $(BUILD)/signoff/mamvo
BASE_RUN ?= the sign-off run in $(SIGNOFF_RUN)
COMMIT = $$(git describe --always --dirty)

WIRELOAD := $(SWEEPS)/wireload
WIRELOAD_ALL := $(addprefix wireload.,$(shell $(PYTHON) bench/report_wireload.py runs))
WIRELOAD_LONG := $(filter wireload.loop.% wireload.core.%,$(WIRELOAD_ALL))
WIRELOAD_MODEL := $(filter wireload.model.%,$(WIRELOAD_ALL))
WIRELOAD_RUNS := $(WIRELOAD_LONG) $(filter-out $(WIRELOAD_LONG) $(WIRELOAD_MODEL),$(WIRELOAD_ALL))

CROSSED := $(SWEEPS)/crossed
CROSSED_BENCHES := loop ring div pfdcp
CROSSED_ss_cold := --corner ss --at temp=-40
CROSSED_ff_hot_low := --corner ff --at temp=125 --at vdd=0.665
CROSSED_ss_rc_low := --corner ss --at rscale=0.8 --at cscale=0.8
CROSSED_ff_rc_high := --corner ff --at rscale=1.2 --at cscale=1.2
CROSSED_RUNS := $(foreach bench,$(CROSSED_BENCHES),$(foreach case,ss_cold ff_hot_low ss_rc_low ff_rc_high,crossed.$(case).$(bench)))

.PHONY: $(WIRELOAD_ALL) $(CROSSED_RUNS)

# One sim: FOLDER BENCH ARGUMENTS; its printout, exit code and CPU (user, system, wall) beside the folder
sweep_run = mkdir -p $(dir $(1)); /usr/bin/time -f '%U %S %e' -o $(1).time \
	$(SIGNOFF) sim signoff/mamvo.toml $(2) $(3) --out $(1) >$(1).log 2>&1; echo $$? >$(1).exit

$(WIRELOAD_ALL): wireload.%:
	$(call sweep_run,$(WIRELOAD)/$(subst .,-,$*),$(basename $*),--corner $(subst .,,$(suffix $*)) --at cwire=0.3e-15)

$(CROSSED_RUNS): crossed.%:
	$(call sweep_run,$(CROSSED)/$(subst .,-,$*),$(subst .,,$(suffix $*)),$(CROSSED_$(basename $*)))

wireload-runs: all
	@mkdir -p $(WIRELOAD)
	echo $(COMMIT) >$(WIRELOAD)/commit
	$(MAKE) -j3 $(WIRELOAD_RUNS)
	$(MAKE) -j1 $(WIRELOAD_MODEL)

wireload-report:
	$(PYTHON) bench/report_wireload.py report $(WIRELOAD) $(SIGNOFF_RUN) "$(BASE_RUN)" doc/wireload.rst

wireload: wireload-runs
	$(MAKE) wireload-report

crossed-runs: all
	@mkdir -p $(CROSSED)
	echo $(COMMIT) >$(CROSSED)/commit
	$(MAKE) -j3 $(CROSSED_RUNS)

crossed-report:
	$(PYTHON) bench/report_crossed.py $(CROSSED) doc/crossed.rst

crossed: crossed-runs
	$(MAKE) crossed-report

# DATASHEET
# The datasheet's table of electrical characteristics, doc/datasheet_figures.rst, from spec/values.csv of the last
# signoff run in this checkout, which the table names by the commit checked out when it is made.
DATASHEET_COMMIT := $(BUILD)/datasheet.commit
DATASHEET_RUN ?= the sign-off run of commit $$(cat $(DATASHEET_COMMIT))

datasheet:
	@mkdir -p $(BUILD)
	echo $(COMMIT) >$(DATASHEET_COMMIT)
	$(PYTHON) bench/datasheet_table.py $(SIGNOFF_RUN) "$(DATASHEET_RUN)" doc/datasheet_figures.rst
