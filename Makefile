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

.PHONY: all clean sequencer generated layout rules flow test test-sequencer test-netlist-spice test-python signoff check \
        crossings offset-long

all: sequencer generated

clean:
	rm -rf $(CLEAN)

$(BUILD) $(BUILD)/sim:
	mkdir -p $@

# ---- Sequencer --------------------------------------------------------------

CLEAN += $(BUILD)/sequencer.sp $(BUILD)/sequencer.json $(BUILD)/sequencer_synth.v \
         $(BUILD)/sequencer_synth.log $(BUILD)/sim/sequencer_*.vvp

sequencer: $(BUILD)/sequencer.sp $(BUILD)/sequencer_synth.v

$(BUILD)/sequencer_synth.v $(BUILD)/sequencer.json &: rtl/sequencer.sv scripts/synth.tcl | $(BUILD)
	TMPDIR=/tmp BUILD=$(BUILD) $(YOSYS) -q -l $(BUILD)/sequencer_synth.log -c scripts/synth.tcl

$(BUILD)/sequencer.sp: $(BUILD)/sequencer.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< --cells $(STDCELL_SPICE) -o $@

# Bench on the RTL, then on the gate netlist; vvp exits non-zero on a failure.
define sequencer_bench
	$(IVERILOG) -g2012 -s sequencer_tb -o $(BUILD)/sim/sequencer_$(1).vvp \
	    tests/sequencer_tb.sv $(2) $(STDCELL_VERILOG) 2>&1 | { grep -v '$(IVERILOG_NOISE)' || true; }
	$(VVP) -n $(BUILD)/sim/sequencer_$(1).vvp +label=$(1)
endef

test-sequencer: rtl/sequencer.sv $(BUILD)/sequencer_synth.v tests/sequencer_tb.sv | $(BUILD)/sim
	$(call sequencer_bench,rtl,rtl/sequencer.sv)
	$(call sequencer_bench,gates,$(BUILD)/sequencer_synth.v)

test-netlist-spice:
	$(PYTHON) tests/test_netlist_spice.py

# ---- Generated netlists and stimuli (committed; the tests compare them) -----

generated:
	$(PYTHON) scripts/gen_array.py spice/array.sp
	for name in column power; do \
	    $(PYTHON) scripts/gen_stimulus.py benches/stimulus/$$name.txt benches/stimulus/$$name.sp; done
	$(PYTHON) scripts/gen_stimulus.py --first-cycle 1 benches/stimulus/read.txt benches/stimulus/read.sp

# ---- Sense core layout ------------------------------------------------------
# conveyor_pair and latch from the kit's PCells; the GDS stays in build/, the picture is committed

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SENSE_CORE_GDS := $(BUILD)/gds/conveyor_pair.gds $(BUILD)/gds/latch.gds
CLEAN += $(SENSE_CORE_GDS)

layout: $(SENSE_CORE_GDS)

$(SENSE_CORE_GDS) &: layout/sense_core.py spice/conveyor_pair.sp spice/ccii.sp spice/conveyor_bias.sp spice/latch.sp
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON) layout/sense_core.py --out $(BUILD)/gds --png doc/sense_core_layout.png

# ---- Layout rules -----------------------------------------------------------------

# The project's own layout rules (latch-up ties and wide-metal spacing, layout/rules.py)
# on the drawn sense core; the `layout` target writes the GDS files.
rules: layout
	$(PYTHON) layout/rules.py $(SENSE_CORE_GDS)

# ---- Sequencer through the stock OpenROAD flow --------------------------------------
# ORFS run, its checks and the slow and fast corners' timing; NUM_CORES (default 2) bounds the flow

CLEAN += $(BUILD)/flow

flow:
	$(PYTHON) flow/flow.py --out $(BUILD)/flow

# ---- Tests and sign-off ---------------------------------------------------------

test-python:
	$(PYTHON) -m pytest -q tests

test: test-python test-netlist-spice test-sequencer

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
