# ----------------------------------------------------------------------------
# Makefile : VASLO build, simulation and test targets
# ----------------------------------------------------------------------------

CORNER  ?= tt_1v80_27
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

export TMPDIR ?= /tmp

.PHONY: all logic netlist sizing sim test pytest signoff clean \
        layout extract model datasheet

all: logic netlist

# ----------------------------------------------------------------------------
# Logic, synthesised to kit cells
# ----------------------------------------------------------------------------
logic: build/logic/vaslo_logic.spice

# Yosys scripts can't expand $$PDK_ROOT, so the Liberty is linked in first.
build/logic/vaslo_logic.spice: rtl/vaslo_logic.sv rtl/synth.ys rtl/gates_to_spice.py
	mkdir -p build/logic
	ln -sf $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/logic/
	yosys -q -l build/logic/synth.log -s rtl/synth.ys
	$(PYTHON) rtl/gates_to_spice.py build/logic/vaslo_logic.json -o $@

# ----------------------------------------------------------------------------
# Top-level netlist, typed out by its generator
# ----------------------------------------------------------------------------
netlist: cells/vaslo_adc.spice

cells/vaslo_adc.spice: cells/vaslo_adc.py
	$(PYTHON) cells/vaslo_adc.py $@

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
sizing:
	$(PYTHON) sizing/vaslo_sizing.py

sim: all
	$(SIGNOFF) sim signoff/vaslo.toml ramp --corner $(CORNER)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# ----------------------------------------------------------------------------
# Parts not built yet
# ----------------------------------------------------------------------------
layout extract model datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
