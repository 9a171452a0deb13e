# ----------------------------------------------------------------------------
# Makefile: builds, simulation and sign-off of the column
# ----------------------------------------------------------------------------
SHELL       := /bin/bash
PYTHON      ?= python3
BUILD       := build
CELLS       := column_core row_driver trim_dac pr_bias bias_mirror servo out_buffer range_detector
NETLISTS    := $(CELLS:%=$(BUILD)/xschem/%.spice)
XSCHEM_OPTS := -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists rtl layout flow sim bench crossings trim trim-seeds gain-mismatch recording column-load scan-solver scan-walk supply-recovery plots test pytest signoff clean

all: netlists rtl layout flow

# ---- leaf cells -------------------------------------------------------------
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem $(XSCHEM_OPTS) -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

# ---- sequencer --------------------------------------------------------------
RTL         := rtl/sequencer_cosim.sv rtl/sequencer.sv rtl/clock_gate.sv
IVERILOG    := iverilog -g2012

rtl: $(BUILD)/rtl/sequencer.vvp

$(BUILD)/rtl/sequencer.vvp: $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s sequencer_cosim -o $@ $^

# ---- sequencer's stock OpenROAD flow ------------------------------------------
FLOW_RESULTS:= $(BUILD)/flow/results/sky130hd/sequencer/base

flow: $(FLOW_RESULTS)/6_final.odb

# The stock flow's own make is kept out of this make's job server, which it does not survive.
$(FLOW_RESULTS)/6_final.odb: rtl/sequencer.sv rtl/clock_gate.sv flow/config.mk flow/constraint.sdc
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(PYTHON) flow/flow.py build

# ---- drawn core -------------------------------------------------------------
MAGIC_RC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/column_core.gds

$(BUILD)/layout/column_core.gds: layout/column_core.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > $(BUILD)/layout/magic.log 2>&1 < /dev/null
	@test -s $@

# ---- simulation -------------------------------------------------------------
CONFIGS     := $(wildcard signoff/*.toml)
CONFIGS     := $(filter-out %.limits.toml,$(CONFIGS))

sim: all
	signoff sim signoff/column.toml scan --corner tt

trim: all
	signoff sim signoff/column.toml trim --corner tt

# One bench at one corner: make bench BENCH=gain CORNER=ff_hot
BENCH       ?= gain
CORNER      ?= tt

bench: all
	signoff sim signoff/column.toml $(BENCH) --corner $(CORNER) --out $(BUILD)/bench/$(BENCH)_$(CORNER)

# ---- longer runs, outside CI ------------------------------------------------------
CROSSINGS       := ss_hot_low,ff_hot_low,sf,fs,tt_rc_high,tt_rc_low
CROSSING_BENCHES:= bias_op v0_reg pseudo_r prbias_ramp driver_edge select_step dac_lsb servo_loop hold_drift buffer_ac gain

# each block's shortest bench at the crossings of process, supply, temperature and passives
crossings: all
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 4 --out $(BUILD)/crossings

# production trim over 50 mismatch seeds at tt, counting row codes at 0 or 31
trim-seeds: all
	signoff sim crossings/crossings.toml trim_codes --corner tt --samples 50 -j 4 --out $(BUILD)/trim_seeds

# every row's gain under mismatch at ff_hot, five seeds
gain-mismatch: all
	signoff sim signoff/column.toml gainspread --corner ff_hot --samples 5 -j 4 --out $(BUILD)/gain_mismatch

# the model's block simulations at tt, then a synthetic recording scanned through all sixteen rows
RECORDING   := $(BUILD)/recording

recording: all
	signoff sim signoff/column.toml model --corner tt --out $(RECORDING)
	$(PYTHON) -m ibara_column.recording --parameters $(RECORDING)/spec/model/tt/model_parameters.json \
	    --case tests/cases/recording.json --plot doc/plots/recording.png

# the scan at ss_cold at a tenth of its reltol, whose quiet-slot moves less those of the CI
# run give the solver's share; KLU stops there with a time step too small at a bridge edge
SOLVER      := $(BUILD)/scan_solver
scan-solver: all
	signoff sim signoff/column.toml model --corner ss_cold --out $(SOLVER)/cells
	SIGNOFF_VDD=1.7 SIGNOFF_TEMP=0 $(PYTHON) -m ibara_column.scanrun --reltol 1e-5 --sparse \
	    --header $(SOLVER)/cells/spec/model/ss_cold/header.spice \
	    --netlist $(SOLVER)/cells/spec/model/ss_cold/cells.spice --folder $(SOLVER)/run

# the scan with 64 frames between valid and the first step at every corner, for the walk
WALK        := $(BUILD)/scan_walk
scan-walk: all
	signoff sim signoff/column.toml model --corner tt,ss_cold,ff_hot -j 3 --out $(WALK)/cells
	pids=""; for point in tt:1.8:25 ss_cold:1.7:0 ff_hot:1.9:60; do IFS=: read corner vdd temp <<< "$$point"; \
	    SIGNOFF_VDD=$$vdd SIGNOFF_TEMP=$$temp $(PYTHON) -m ibara_column.scanrun --walk-frames 64 \
	    --header $(WALK)/cells/spec/model/$$corner/header.spice \
	    --netlist $(WALK)/cells/spec/model/$$corner/cells.spice --folder $(WALK)/$$corner & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

# VDD stepped 30 mV up and 30 mV down at ss_cold, on through the default 3.0 ms pass that the
# step requests, the release and the relock, then every row's COL against 0.9 V (two runs of
# about 3.5 ms side by side). Register 17 is written back to 120 while scanning, after the
# bench's first short pass.
RECOVERY    := $(BUILD)/supply_recovery
supply-recovery: all
	signoff sim signoff/column.toml model --corner ss_cold --out $(RECOVERY)/cells
	SIGNOFF_VDD=1.7 SIGNOFF_TEMP=0 $(PYTHON) -m ibara_column.supplystep --recovery \
	    --header $(RECOVERY)/cells/spec/model/ss_cold/header.spice \
	    --netlist $(RECOVERY)/cells/spec/model/ss_cold/cells.spice --folder $(RECOVERY)/run

# COL's capacitance by part and row 1's gate coupling, on the extraction at one corner
LOAD        := $(BUILD)/column_load
column-load: all
	signoff sim signoff/column.toml model --corner $(CORNER) --out $(LOAD)
	$(PYTHON) -m ibara_column.column_load --header $(LOAD)/spec/model/$(CORNER)/header.spice \
	    --netlist $(LOAD)/spec/model/$(CORNER)/cells.spice --folder $(LOAD)/parts

# The datasheet's PNG plots, from the waveforms of the last signoff run (or SPEC=folder).
SPEC        ?= $(BUILD)/signoff/column/spec
plots:
	$(PYTHON) doc/plots/make_plots.py --spec $(SPEC)

# ---- tests and sign-off ---------------------------------------------------------
# The builds and the unit tests run side by side, then the sign-off.
test:
	$(MAKE) -j4 all pytest
	$(MAKE) signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, side by side, each into its own log; the logs and the
# pending list are printed even when one fails.
LOGS        := $(BUILD)/logs

signoff: all
	@mkdir -p $(LOGS); \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	    ( signoff run $$config > $(LOGS)/$$name.log 2>&1; echo $$? > $(LOGS)/$$name.status ) & \
	done; wait; status=0; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	    echo "---- signoff run $$config ----"; cat $(LOGS)/$$name.log; \
	    test "$$(cat $(LOGS)/$$name.status 2>/dev/null)" = 0 || { echo "$$config: exit $$(cat $(LOGS)/$$name.status 2>/dev/null || echo missing)"; status=1; }; \
	done; \
	echo "---- ngspice CPU time ----"; \
	$(PYTHON) -m ibara_column.cputime $(CONFIGS:signoff/%.toml=$(BUILD)/signoff/%) || status=1; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
