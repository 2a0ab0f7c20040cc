# ----------------------------------------------------------------------------
# Makefile : VASLO build, simulation and test targets
# ----------------------------------------------------------------------------

CORNER     ?= tt_1v80_27
PYTHON     ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

export TMPDIR ?= /tmp

.PHONY: all setup logic netlist sizing sim test pytest signoff clean \
        layout extract picture model probe datasheet logic-bench flow \
        sensitivity

all: logic netlist layout

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------
# pip leaves pinned packages that are already there alone, so this costs a
# second or two once they are installed.
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore \
		-r requirements.txt

# ----------------------------------------------------------------------------
# Logic, through the stock flow once
# ----------------------------------------------------------------------------
# The flow's final netlist, after its port buffers, repairs and clock tree, is
# the one gate netlist that every testbench simulates.
FLOW_RESULTS := build/flow/orfs/results/sky130hd/vaslo_logic/base

logic: build/logic/vaslo_logic.spice

# The flow's own make must not inherit this make's job server.
$(FLOW_RESULTS)/6_final.v: rtl/vaslo_logic.sv flow/build.sh flow/config.mk \
                           flow/constraint.sdc flow/timing.tcl
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL bash flow/build.sh

build/logic/vaslo_logic.v: $(FLOW_RESULTS)/6_final.v
	mkdir -p build/logic
	cp $< $@

build/logic/vaslo_logic.spice: build/logic/vaslo_logic.v rtl/gates_to_spice.py | setup
	$(PYTHON) rtl/gates_to_spice.py $< -o $@

# ----------------------------------------------------------------------------
# Top-level netlist, typed out by its generator
# ----------------------------------------------------------------------------
netlist: cells/vaslo_adc.spice

cells/vaslo_adc.spice: cells/vaslo_adc.py | setup
	$(PYTHON) cells/vaslo_adc.py $@

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
sizing: setup
	$(PYTHON) sizing/vaslo_sizing.py

RAMP_RECORD = build/signoff/vaslo.sim.ramp/spec/ramp/$(CORNER)_workers_4.0/ramp_codes.txt

sim: all
	$(SIGNOFF) sim signoff/vaslo.toml ramp --corner $(CORNER) --at workers=4
	$(PYTHON) -m vaslo.linearity --table $(RAMP_RECORD)
	@echo "code of every ramp step: $(RAMP_RECORD)"

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
# The configurations are signed off side by side, each in its own folder,
# and each one's report is printed whole when it ends.
RUNS := $(CONFIGS:signoff/%.toml=signoff-%)
.PHONY: $(RUNS)

test: all setup
	$(PYTHON) -m pytest -q tests
	$(MAKE) -k -j $(words $(RUNS)) --output-sync=target $(RUNS)

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: all
	$(MAKE) -k -j $(words $(RUNS)) --output-sync=target $(RUNS)

# The flow's own make must not inherit this make's job server and -k.
$(RUNS): signoff-%:
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(SIGNOFF) run signoff/$*.toml

# ----------------------------------------------------------------------------
# Slice layout
# ----------------------------------------------------------------------------
CELL       ?= vaslo_slice
SCHEMATICS ?= cells
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT     := build/layout

layout: $(LAYOUT)/vaslo_slice.gds $(LAYOUT)/vaslo_periphery.gds $(LAYOUT)/vaslo_core.gds

$(LAYOUT)/vaslo_slice.gds: layout/vaslo_slice.py | setup
	$(PYTHON) layout/vaslo_slice.py $@

$(LAYOUT)/vaslo_periphery.gds: layout/vaslo_periphery.py layout/vaslo_slice.py | setup
	$(PYTHON) layout/vaslo_periphery.py $@

$(LAYOUT)/vaslo_core.gds: layout/vaslo_core.py layout/vaslo_periphery.py layout/vaslo_slice.py | setup
	$(PYTHON) layout/vaslo_core.py $@

# The ladder, bias and clock driver are drawn in vaslo_periphery.gds.
GDS = $(if $(filter vaslo_ladder vaslo_bias vaslo_clkdrv,$(CELL)),vaslo_periphery.gds,$(if $(filter vaslo_core,$(CELL)),vaslo_core.gds,vaslo_slice.gds))

# Magic and netgen exit 0 whatever they find, so their reports are read back.
extract: layout
	mkdir -p $(LAYOUT)/ext
	rm -f $(LAYOUT)/$(CELL).drc_count $(LAYOUT)/$(CELL).lvs.out
	cd $(LAYOUT) && CELL=$(CELL) GDS=$(GDS) magic -dnull -noconsole -rcfile $(MAGICRC) \
		../../layout/extract.tcl > $(CELL).magic.log 2>&1
	CELL=$(CELL) SCHEMATICS=$(SCHEMATICS) netgen -batch source layout/lvs.tcl \
		> $(LAYOUT)/$(CELL).netgen.log 2>&1
	@errors=$$(cat $(LAYOUT)/$(CELL).drc_count); \
	echo "DRC errors in $(CELL): $$errors"; \
	if grep -q "Final result: Circuits match uniquely" $(LAYOUT)/$(CELL).lvs.out \
	   && ! grep -qi "property error" $(LAYOUT)/$(CELL).lvs.out; then \
		echo "LVS of $(CELL): netlists match"; lvs=0; \
	else \
		echo "LVS of $(CELL): netlists do not match, see $(LAYOUT)/$(CELL).lvs.out"; lvs=1; \
	fi; \
	test "$$errors" -eq 0 && test $$lvs -eq 0

picture: doc/slice_layout.png doc/core_layout.png

doc/slice_layout.png: layout/picture.py $(LAYOUT)/vaslo_slice.gds
	$(PYTHON_EXE) layout/picture.py

doc/core_layout.png: layout/picture.py $(LAYOUT)/vaslo_core.gds
	$(PYTHON_EXE) layout/picture.py $(LAYOUT)/vaslo_core.gds $@ 420

# ----------------------------------------------------------------------------
# Model, probe, datasheet
# ----------------------------------------------------------------------------
# make model runs the model testbench without the transistor threshold search,
# so signoff reports the rows that need it as not measured and exits non-zero.
# The model's own output decides: its parameters, thresholds and SNDR.
MODEL_RUN ?= build/signoff/vaslo/spec/model/$(CORNER)
MODEL_SIM  = build/signoff/vaslo.sim.model/spec/model/$(CORNER)_search_0.0

model: all
	-$(SIGNOFF) sim signoff/vaslo.toml model --corner $(CORNER) --at search=0
	@grep -E "^(parameter|comparator|sndr|sigma)" $(MODEL_SIM)/command.log
	@grep -q "^sndr_db = " $(MODEL_SIM)/command.log
	@echo "model runs and parameters: $(MODEL_SIM)"

probe: setup
	$(PYTHON) -m vaslo.modelprobe $(MODEL_RUN)

datasheet: setup
	$(PYTHON) -m vaslo.datasheet

# ----------------------------------------------------------------------------
# Logic testbenches and flow
# ----------------------------------------------------------------------------
logic-bench: logic
	bash rtl/logic_bench.sh

flow: logic
	bash flow/report.sh

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Threshold sensitivity
# ----------------------------------------------------------------------------
# Runs in a model testbench folder of signoff sim, whose header and netlist
# it reuses. signoff sim empties its folder on the next run, so copy it first.
SENSITIVITY_RUN ?= build/signoff/vaslo.sim.model/spec/model/$(CORNER)

sensitivity:
	$(PYTHON) -m vaslo.sensitivity $(SENSITIVITY_RUN)
