# ----------------------------------------------------------------------------
# Makefile  build, short tests, sign-off and longer runs of apacam
# ----------------------------------------------------------------------------
SHELL := /bin/bash
PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= function
CORNER ?= tt

.PHONY: all netlist states rtl test test-gen test-ctrl test-bench test-faults signoff check sim clean

all: netlist states rtl

# --- generated netlists (committed; the test below checks they are up to date) ---------
netlist: spice/apacam_core.sp benches/write_stim.inc
spice/apacam_core.sp: scripts/gen_core.py
	$(PYTHON) scripts/gen_core.py $@
benches/write_stim.inc: scripts/gen_write.py scripts/gen_ic.py
	$(PYTHON) scripts/gen_write.py benches

# --- start states of the core benches and their checks (built, not committed) -----------
states: $(BUILD)/ic_onebit_a5c3.inc $(BUILD)/ic_allequal_a5c3.inc $(BUILD)/ic_oneoff_a5c3.inc
$(BUILD)/ic_onebit_a5c3.inc: scripts/gen_ic.py | $(BUILD)
	$(PYTHON) scripts/gen_ic.py A5C3 one-bit $@
$(BUILD)/ic_allequal_a5c3.inc: scripts/gen_ic.py | $(BUILD)
	$(PYTHON) scripts/gen_ic.py A5C3 all-equal $@
$(BUILD)/ic_oneoff_a5c3.inc: scripts/gen_ic.py | $(BUILD)
	$(PYTHON) scripts/gen_ic.py A5C3 one-off $@

# --- Icarus images ------------------------------------------------------------------------
# the function bench's chip side, one image a part (scripts/function_run.py runs them)
PARTS := 0 1 2 3 4 5
rtl: $(foreach p,$(PARTS),$(BUILD)/function_tb_p$(p).vvp)
$(BUILD)/function_tb_p%.vvp: benches/function_tb.sv rtl/apacam_ctrl.sv | $(BUILD)
	$(IVERILOG) -g2012 -s function_tb -Pfunction_tb.PART=$* -o $@ $^
$(BUILD):
	mkdir -p $@

# --- short tests --------------------------------------------------------------------------
test: rtl test-gen test-ctrl test-bench test-faults

test-gen:
	$(PYTHON) -m unittest discover -s tests/scripts -v

test-ctrl: | $(BUILD)
	$(IVERILOG) -g2012 -o $(BUILD)/tb_apacam_ctrl.vvp tests/ctrl/tb_apacam_ctrl.sv rtl/apacam_ctrl.sv
	$(VVP) -n $(BUILD)/tb_apacam_ctrl.vvp

# the write bench on a patched copy must stop at its start check (one operating point at tt)
test-faults:
	tests/faults/run_write_start.sh

test-bench: | $(BUILD)
	for f in 0 1 2; do \
	  $(IVERILOG) -g2012 -Ptb_function_tb.FAULT=$$f -o $(BUILD)/tb_function_tb_$$f.vvp \
	    tests/bench/tb_function_tb.sv benches/function_tb.sv rtl/apacam_ctrl.sv && \
	  $(VVP) -n $(BUILD)/tb_function_tb_$$f.vvp | grep -v '^\S*: \$$finish' || exit 1; \
	done
	for p in 0 1 2 3 4 5; do \
	  $(IVERILOG) -g2012 -Ptb_function_tb.PART=$$p -o $(BUILD)/tb_function_tb_p$$p.vvp \
	    tests/bench/tb_function_tb.sv benches/function_tb.sv rtl/apacam_ctrl.sv && \
	  $(VVP) -n $(BUILD)/tb_function_tb_p$$p.vvp | grep -v '^\S*: \$$finish' || exit 1; \
	done

# --- sign-off -----------------------------------------------------------------------------
signoff: all
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@set -o pipefail; rc=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c 2>&1 | tee $(BUILD)/signoff-$$(basename $$c .toml).log || rc=1; \
	done; \
	echo "== signoff/pending (open items)"; cat signoff/pending; exit $$rc

# the drawn unit's own rule measure runs here: signoff takes only simulations as benches
check: all test rules signoff

sim: all
	signoff sim signoff/apacam.toml $(BENCH) --corner $(CORNER)

# --- longer runs outside CI, recorded in doc/design-notes.md -------------------------------
mismatch: all
	signoff sim signoff/apacam.toml mismatch --corner tt --samples 20
	signoff sim signoff/apacam.toml mismatch --corner slow --samples 20

crossings: all
	signoff run signoff/crossings/apacam_crossings.toml

clean:
	rm -rf $(BUILD)

# --- drawn word unit ----------------------------------------------------------------------
# layout/word_row.py writes the unit, its three blocks and the cell to build/gds/;
# signoff/word_unit.toml judges them, so the sign-off target draws them first.
.PHONY: layout
layout: | $(BUILD)
	$(PYTHON) layout/word_row.py $(BUILD)/gds
signoff: layout

# --- own measure of LU.b and wide-metal spacing on the drawn word unit ----------------------
# on the unit that the layout target has just drawn
PYTHON_EXE ?= $(PYTHON)
WORD_GDS   := $(BUILD)/gds/word_unit.gds
.PHONY: rules
rules: layout
	$(PYTHON_EXE) layout/rules.py $(WORD_GDS) --top word_unit
