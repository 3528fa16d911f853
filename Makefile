# Column read path: builds and tests.

SHELL       := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
MAKEFLAGS   += --no-builtin-rules

# Tools and kit
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
YOSYS    ?= yosys
IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON   ?= python3

BUILD := build

# Each block appends its outputs; build/ is shared with other flows.
CLEAN :=

STDCELL         := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_SPICE   := $(STDCELL)/spice/sg13g2_stdcell.spice
STDCELL_VERILOG := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v

# Icarus prints a "sorry" for each conditional timing path of the kit models;
# they carry zero delay, so the lines are dropped.
IVERILOG_NOISE := ifnone with an edge-sensitive path is not supported

.PHONY: all clean sequencer logic-sims column-params model-sweep datasheet-plots generated layout rules flow test test-sequencer test-netlist-spice test-python signoff check \
        crossings offset-long offset-breakdown

all: sequencer generated

clean:
	rm -rf $(CLEAN)

$(BUILD) $(BUILD)/sim:
	mkdir -p $@

# ---- Sequencer --------------------------------------------------------------

# The delivered sequencer is the flow's routed netlist: flow/flow.py --route-only runs the kit's stock flow on
# rtl/sequencer.sv and writes its netlist as Verilog (the logic bench's gate view) and as SPICE (the column benches').
CLEAN += $(BUILD)/sequencer.sp $(BUILD)/sequencer_routed.v $(BUILD)/flow_route \
         $(BUILD)/sim/sequencer_*.vvp $(BUILD)/sim/reset_*.vvp \
         $(BUILD)/sim/sequencer_*.log $(BUILD)/sim/reset_*.log $(BUILD)/sim/logic_build.log

sequencer: $(BUILD)/sequencer.sp $(BUILD)/sequencer_routed.v

$(BUILD)/sequencer.sp $(BUILD)/sequencer_routed.v &: rtl/sequencer.sv flow/flow.py $(wildcard flow/*.tcl flow/*.mk flow/*.sdc) \
                                                    scripts/netlist_spice.py Makefile | $(BUILD)
	$(PYTHON) flow/flow.py --route-only --out $(BUILD)/flow_route --netlist-dir $(BUILD)

# Logic bench (tests/sequencer_tb.sv) and reset test (tests/reset_tb.sv), each on the RTL and on the gate
# netlist, around the column model at the typical and at the slow corner's parameters (ss_cold, where reads end on
# DONE after the clock's fall, which the bench must see); benches/logic.py runs the same for signoff.
# GATE_NETLIST: the gate netlist simulated (benches/logic.py passes its own, the same file).
GATE_NETLIST      ?= $(BUILD)/sequencer_routed.v
COLUMN_PARAMS_DIR := rtl/params
column_params      = $(COLUMN_PARAMS_DIR)/column_params_$(1).txt
COLUMN_PARAMS     := $(call column_params,tt)
LOGIC_SIMS        := $(foreach bench,sequencer reset,$(foreach view,rtl gates,$(BUILD)/sim/$(bench)_$(view).vvp))

logic-sims: $(LOGIC_SIMS)

$(BUILD)/sim/%_rtl.vvp: tests/%_tb.sv rtl/sequencer.sv rtl/column_model.sv | $(BUILD)/sim
	$(IVERILOG) -g2012 -s $*_tb -o $@ $^ $(STDCELL_VERILOG) 2>&1 | { grep -v '$(IVERILOG_NOISE)' || true; }

$(BUILD)/sim/%_gates.vvp: tests/%_tb.sv $(GATE_NETLIST) rtl/column_model.sv | $(BUILD)/sim
	$(IVERILOG) -g2012 -s $*_tb -o $@ $^ $(STDCELL_VERILOG) 2>&1 | { grep -v '$(IVERILOG_NOISE)' || true; }

# vvp exits non-zero on a failure; at ss_cold the bench also fails unless a read ends on DONE after the fall.
logic_run = $(VVP) -n $(BUILD)/sim/$(1)_$(2).vvp +label=$(2)_$(3) +column_params=$(call column_params,$(3))$(if \
            $(filter sequencer/ss_cold,$(1)/$(3)), +expect_done_after_fall)

test-sequencer: $(LOGIC_SIMS)
	$(call logic_run,sequencer,rtl,tt)
	$(call logic_run,sequencer,gates,tt)
	$(call logic_run,reset,rtl,tt)
	$(call logic_run,reset,gates,tt)
	$(call logic_run,sequencer,rtl,ss_cold)
	$(call logic_run,sequencer,gates,ss_cold)
	$(call logic_run,reset,rtl,ss_cold)
	$(call logic_run,reset,gates,ss_cold)

# The five corners' parameter files of the column model (rtl/params/), the datasheet's table of them and the
# generator's test input, from the model bench of a whole sign-off run:
#   make column-params RUN=build/signoff/fieldreadpath NAME="the CI run of commit ..."
column-params:
	@test -n "$(RUN)" -a -n "$(NAME)" || { echo 'usage: make column-params RUN=FOLDER NAME="the run name"' >&2; exit 1; }
	$(PYTHON) scripts/gen_column_params.py '$(RUN)' '$(NAME)' --out $(COLUMN_PARAMS_DIR) \
	    --datasheet doc/datasheet.md --fixture tests/cases/column_params/run

test-netlist-spice:
	$(PYTHON) tests/test_netlist_spice.py

# ---- Generated netlists and stimuli (committed; the tests compare them) -----

generated:
	$(PYTHON) scripts/gen_array.py spice/array.sp
	for name in column power; do \
	    $(PYTHON) scripts/gen_stimulus.py benches/stimulus/$$name.txt benches/stimulus/$$name.sp; done
	$(PYTHON) scripts/gen_stimulus.py --first-cycle 1 benches/stimulus/read.txt benches/stimulus/read.sp
	$(PYTHON) scripts/gen_stimulus.py --states-only xarr benches/stimulus/excursion_states.txt benches/stimulus/excursion_states.inc

# ---- Sense core layout ------------------------------------------------------
# conveyor_pair and latch from the kit's PCells, and the resistance of their supply wiring; the GDS
# stays in build/, the picture is committed

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SENSE_CORE_GDS := $(BUILD)/gds/conveyor_pair.gds $(BUILD)/gds/latch.gds
SENSE_CORE_SUPPLY := $(BUILD)/gds/conveyor_pair_supply.sp $(BUILD)/gds/latch_supply.sp
CLEAN += $(SENSE_CORE_GDS) $(SENSE_CORE_SUPPLY)

layout: $(SENSE_CORE_GDS) $(SENSE_CORE_SUPPLY)

$(SENSE_CORE_GDS) $(SENSE_CORE_SUPPLY) &: layout/sense_core.py spice/conveyor_pair.sp spice/ccii.sp spice/conveyor_bias.sp spice/latch.sp
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON) layout/sense_core.py --out $(BUILD)/gds --png doc/sense_core_layout.png

# ---- Layout rules -----------------------------------------------------------------

# The project's own layout rules (latch-up ties and wide-metal spacing, layout/rules.py)
# on the drawn sense core; the `layout` target writes the GDS files.
rules: layout
	$(PYTHON) layout/rules.py $(SENSE_CORE_GDS)

# ---- Sequencer through the stock OpenROAD flow --------------------------------------
# ORFS run, its checks and the slow and fast corners' timing; NUM_CORES (default 2) bounds the flow

CLEAN += $(BUILD)/flow

flow: sequencer
	$(PYTHON) flow/flow.py --out $(BUILD)/flow

# ---- Tests and sign-off ---------------------------------------------------------

test-python:
	$(PYTHON) -m pytest -q tests

# The sequencer's logic bench and reset test (test-sequencer) run in signoff's logic bench, on the same builds.
test: test-python test-netlist-spice

# Every configuration in signoff/, whole; signoff exits non-zero on SIGNOFF FAIL or ERROR.
signoff: sequencer layout
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config; done

check: test rules signoff

# ---- Longer runs outside CI (results recorded in doc/) ------------------------------

JOBS ?= 4

# the shortest bench of each block at the crossings of process, supply, temperature and passives
crossings: sequencer
	signoff run crossings/crossings.toml
	cat $(BUILD)/signoff/crossings/spec/table.md

# the offset over 200 fixed-seed mismatch samples at the slow cold corner
offset-long: sequencer
	signoff sim signoff/fieldreadpath.toml offset --corner ss_cold --samples 200 -j $(JOBS) --out $(BUILD)/offset_long

# the offset at the slow cold corner by device group, 30 fixed-seed samples of each (doc/offset_breakdown.rst)
BREAKDOWN := j_sources m2_split z_mirror x_loop bias latch rest
offset-breakdown: JOBS = 2
offset-breakdown: sequencer layout
	status=0; signoff sim breakdown/offset_breakdown.toml $(addprefix offset_,$(BREAKDOWN)) --corner ss_cold \
	    --samples 30 -j $(JOBS) --out $(BUILD)/offset_breakdown || status=$$?; \
	$(PYTHON) benches/offset_groups.py --summary $(BUILD)/offset_breakdown/spec $(BREAKDOWN); exit $$status

# the column model over the delay taps and an offset sweep, at the corners of the last whole sign-off run
# (its model bench wrote each corner's parameters); the table goes into doc/model_sweep.rst
SIGNOFF_SPEC ?= $(BUILD)/signoff/fieldreadpath/spec
model-sweep:
	$(PYTHON) scripts/model_sweep.py $(SIGNOFF_SPEC) --csv $(BUILD)/model_sweep.csv

# the datasheet's curves from the last whole sign-off run, the model sweep and the long offset run
datasheet-plots: model-sweep
	$(PYTHON) scripts/datasheet_plots.py $(SIGNOFF_SPEC) --sweep $(BUILD)/model_sweep.csv \
	    --offset $(BUILD)/offset_long/spec/offset --out doc/datasheet
