# dufband-mixer build
CELLS := dufband_gm dufband_rfarray dufband_quad dufband_ifarray dufband_ifbuf dufband_bias
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlists ctrl layout model sim test unit ctrl-check tie-check signoff pending clean ifbw-lo gain-sweep mismatch \
	crossings model-sweep image code-search tail-step step-study values-record ctrl-tb ctrl-reset ctrl-flow netlist-compare datasheet-runs datasheet-plots

all: netlists ctrl layout model

# netlist each leaf cell from its schematic
# A home without .xschem makes some parallel xschem runs exit with no netlist.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^.subckt $* ' $@ || { echo "netlist $* has no subcircuit"; exit 1; }

netlists: $(NETLISTS)

# draw each core block from its Magic script
# The script reads kit PCells that layout/kit_pcell.py writes with KLayout.
DRAWN := dufband_gm dufband_rfarray dufband_quad dufband_ifarray dufband_bias
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
export KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

build/layout/%.gds: layout/%.tcl layout/kit_pcell.py
	@mkdir -p build/layout/$*
	@echo "draw $*"
	@cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../$< > draw.log 2>&1 \
		|| { tail -20 draw.log; exit 1; }
	@test -s $@ || { echo "layout $* wrote no GDS"; tail -20 build/layout/$*/draw.log; exit 1; }

layout: $(LAYOUTS)

# synthesise the control logic into kit cells
build/ctrl/dufband_ctrl.spice: rtl/dufband_ctrl.sv rtl/synth_ctrl.tcl rtl/write_ctrl_spice.py
	@echo "synthesise dufband_ctrl"
	@TMPDIR=/tmp TERM=xterm yosys -q -c rtl/synth_ctrl.tcl

ctrl: build/ctrl/dufband_ctrl.spice

# build the real-number model with its typical parameters
MODEL_SOURCES := model/model_tb.sv model/dufband_mixer.sv rtl/dufband_ctrl.sv
build/model/model_tb: $(MODEL_SOURCES) model/dufband_parameters_tt.svh
	@echo "verilate the model"
	@mkdir -p build/model
	@verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module model_tb \
		+incdir+model $(MODEL_SOURCES) --Mdir build/model -o model_tb > build/model.log 2>&1 \
		|| { tail -20 build/model.log; exit 1; }

model: build/model/model_tb

# run the typical conversion at 28 GHz alone and summarise it
# It is a new user's first command, so it installs the Python packages first,
# and it runs one ngspice process with no mismatch samples.
SIM := build/sim
sim: netlists ctrl layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	signoff sim signoff/dufband.toml gain --corner tt --samples 0 -j 1 --at rf_ghz=28 --out $(SIM)
	$(PYTHON) benches/sim_summary.py $(SIM)

# test the measurement code
unit:
	$(PYTHON) -m pytest -q tests

# check the synthesised logic on transistors
ctrl-check: ctrl
	@echo "check dufband_ctrl on transistors"
	@cd tests/ctrl && ngspice -b ctrl_netlist.sp > ../../build/ctrl/ctrl_netlist.log 2>&1; \
		status=$$?; grep 'ctrl_netlist:' ../../build/ctrl/ctrl_netlist.log; exit $$status

# run the logic's Verilator bench around the real-number model
ctrl-tb:
	tests/ctrl/ctrl_tb.sh

# run the logic's reset test on the RTL and the gate netlist
ctrl-reset: ctrl
	tests/ctrl/ctrl_reset.sh

# take the logic through the OpenROAD flow and time it at the slow and fast corners
ctrl-flow:
	flow/run_flow.sh

# check each drawn block's latch-up ties part by part
# The kit's deck passes a whole Activ shape when any part of it is within reach.
tie-check: layout
	$(PYTHON) layout/check_ties.py $(LAYOUTS)

# sign off every configuration
signoff: all
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# print what is not met or not built
pending:
	@echo "signoff/pending:"; cat signoff/pending

test: unit ctrl-check tie-check signoff pending

clean:
	rm -rf build

# repeat the IF bandwidth with LO-stepped transients at tt and record it
IF_STEPS := 7.0,7.2,7.4,7.6,7.8,8.0,8.2,8.4,8.6,8.8,9.0
ifbw-lo: all
	signoff sim benches/ifbw_lo.toml ifbw --corner tt --samples 0
	signoff sim benches/ifbw_lo.toml ifbw_lo --corner tt --samples 0 --at if_ghz=$(IF_STEPS)
	$(PYTHON) benches/ifbw_lo_record.py

# sweep the conversion gain across both ranges at tt, record and plot it
RF_STEPS := 24.25,25,26,27,28,29.5,37,38,39,40,41,42,43.5
gain-sweep: all
	signoff sim signoff/dufband.toml gain --corner tt --samples 0 --at rf_ghz=$(RF_STEPS)
	$(PYTHON) benches/gain_sweep_record.py

# run 24 mismatch samples at tt and 26 GHz and record each sample's tail and gain
mismatch: all
	signoff sim signoff/dufband.toml gain --corner tt --samples 24 --at rf_ghz=26 --out build/mismatch
	$(PYTHON) benches/mismatch_record.py

# run each block's shortest bench at the crossings and record it
# A missed row must not stop the target: the record keeps misses, and it
# refuses a run that printed no figure.
CROSSINGS := ff_hot_low,slow_active_fast_passive,fast_active_slow_passive,fast_cold_slow_passive
crossings: all
	-signoff sim benches/crossings.toml pd wake s11 rollett --samples 0 --out build/crossings/short \
		--corner $(CROSSINGS)
	-signoff sim benches/crossings.toml gain --samples 0 --out build/crossings/gain \
		--corner $(CROSSINGS) --at rf_ghz=24.25,26,41,43.5
	$(PYTHON) benches/crossings_record.py

# write the model's tt parameters from block runs, then sweep the model and record it
model-sweep: all
	signoff sim benches/model/model_params.toml model_params --corner tt --samples 0 --out build/model_params
	$(PYTHON) benches/model/sweep_record.py

# convert the RF tone and its image at 26 and 41 GHz at tt, and record the rejection
image: all
	signoff sim benches/image.toml image --corner tt --samples 0 -j 2 --at rf_ghz=26,41
	$(PYTHON) benches/image_record.py

# run the gain bench until 24 ns at ff and ss_cold, and record the tail's LO-on step
TAIL_STEP := build/tail_step
tail-step: all
	$(PYTHON) benches/step_study_decks.py
	signoff sim benches/tail_step.toml tail_step --corner ff,ss_cold --at rf_ghz=28 --samples 0 -j 2 \
		--out $(TAIL_STEP)
	$(PYTHON) benches/tail_step_record.py $(TAIL_STEP)

# compare the RF code search with a sweep of all codes at the range edges, and record it
code-search: all
	signoff sim benches/code_search.toml code_search --samples 0 -j 2 --corner tt,ff,ss,ss_cold \
		--at rf_ghz=24.25,29.5,37,43.5 --out build/code_search
	$(PYTHON) benches/code_search_record.py

# read the intercept at tt and 28 GHz at three tone levels and with the tones off, and record it
.PHONY: oip3-levels
OIP3_LEVELS := build/oip3_levels
oip3-levels: all
	signoff sim benches/oip3_levels.toml oip3 --corner tt --samples 0 -j 3 --at rf_ghz=28 \
		--at rf_dbm=-36,-30,-24 --out $(OIP3_LEVELS)/levels
	signoff sim benches/oip3_levels.toml oip3_floor --corner tt --samples 0 --at rf_ghz=28 \
		--at rf_on=0 --at rf2_on=0 --out $(OIP3_LEVELS)/floor
	$(PYTHON) benches/oip3_levels_record.py

# study the transient benches' step and length against settled runs, and record it
# The eight groups run side by side, on thirty cores in all; on fewer, they share.
STUDY := signoff sim benches/step_study.toml --samples 0
step-study: all
	$(PYTHON) benches/step_study_decks.py
	$(MAKE) --no-print-directory -j 6 build/step_study/gain_ss build/step_study/gain_ss_cold \
		build/step_study/oip3_tt build/step_study/wake_ss build/step_study/trap_ss \
		build/step_study/trap_ss_cold build/step_study/window_ss build/step_study/window_ss_cold
	$(PYTHON) benches/step_study_record.py

GAIN_VARIANTS := gain_reference gain_phase013_settle3 gain_phase013_settle12 gain_phase018_settle3 \
	gain_phase018_settle12 gain_phase013_settle4
TRAP_VARIANTS := gain_trap_reference gain_trap_phase013_settle12 gain_trap_phase013_settle3 \
	gain_trap_phase013_settle4
WINDOW_VARIANTS := gain_trap_phase013_settle3_window2 gain_trap_phase020_settle3_window2 \
	gain_trap_phase026_settle3_window2
# The intercept's runs are listed longest first, and their CPU time is sampled
# beside the group into build/step_study/oip3_tt_cost.csv for the record.
OIP3_VARIANTS := oip3_trap_reference oip3_trap_phase013_settle35 oip3_reference \
	oip3_trap_phase013_settle25 oip3_trap_phase013_settle20 oip3_trap_phase013_settle15 \
	oip3_phase013_settle15 oip3_phase013_settle3
.PHONY: build/step_study/gain_ss build/step_study/gain_ss_cold build/step_study/oip3_tt \
	build/step_study/wake_ss build/step_study/trap_ss build/step_study/trap_ss_cold \
	build/step_study/window_ss build/step_study/window_ss_cold
build/step_study/gain_ss:
	$(STUDY) -j 4 $(GAIN_VARIANTS) --corner ss --at rf_ghz=43.5,28 --out $@
build/step_study/gain_ss_cold:
	$(STUDY) -j 3 $(GAIN_VARIANTS) --corner ss_cold --at rf_ghz=26,28 --out $@
build/step_study/oip3_tt:
	$(STUDY) -j 3 $(OIP3_VARIANTS) --corner tt --at rf_ghz=28 --out $@ & study=$$!; \
		$(PYTHON) benches/cost_sample.py $@_cost.csv $$study; wait $$study
build/step_study/wake_ss:
	$(STUDY) -j 1 wake_reference wake_step01 wake_step02 --corner ss --out $@
build/step_study/trap_ss:
	$(STUDY) -j 4 $(TRAP_VARIANTS) --corner ss --at rf_ghz=43.5 --out $@
build/step_study/trap_ss_cold:
	$(STUDY) -j 4 $(TRAP_VARIANTS) --corner ss_cold --at rf_ghz=28 --out $@
build/step_study/window_ss:
	$(STUDY) -j 6 $(WINDOW_VARIANTS) --corner ss --at rf_ghz=43.5,28 --out $@
build/step_study/window_ss_cold:
	$(STUDY) -j 6 $(WINDOW_VARIANTS) --corner ss_cold --at rf_ghz=26,28 --out $@

# break the tail loop at tail_sense, as the row does, and at vg_loop at every corner, and record both
# A missed row or a run with no figure must not stop the target: the record
# states them and then fails.
.PHONY: tail-loop-crosscheck
tail-loop-crosscheck: all
	-signoff sim signoff/dufband.toml tail_loop --samples 0 -j 2 --corner tt,ss,ss_cold,ff \
		--at break_at_sense=0,1 --out build/tail_loop_crosscheck
	$(PYTHON) benches/tail_loop_crosscheck_record.py

# set two whole runs' figures side by side from their copies in doc/records/values
VALUES_BEFORE ?= ff59109
VALUES_AFTER ?= 0a36670
values-record:
	$(PYTHON) benches/values_record.py $(VALUES_BEFORE) $(VALUES_AFTER)

# compare the leaf netlists, device for device, with an earlier revision
# The default is the last revision before the schematics were drawn with wires.
NETLIST_BASE ?= 010f7a6
netlist-compare:
	$(PYTHON) tests/compare_netlists.py $(NETLIST_BASE)

# run the datasheet's transistor-level benches at tt and record them
# Each bench runs alone, so that no more than two simulations share the host.
DATASHEET := build/datasheet
datasheet-runs: all
	signoff sim signoff/dufband.toml ifbw --corner tt --samples 0 --out $(DATASHEET)/ifbw
	signoff sim signoff/dufband.toml s11 --corner tt --samples 0 -j 2 --at range_hi=0,1 --out $(DATASHEET)/s11
	signoff sim signoff/dufband.toml wake --corner tt --samples 0 --out $(DATASHEET)/wake
	$(PYTHON) benches/datasheet_record.py

# plot the datasheet's figures from the runs and the model's sweep
datasheet-plots:
	$(PYTHON) doc/plots/plot_datasheet.py
