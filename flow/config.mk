# ----------------------------------------------------------------------------
# config.mk : vaslo_logic in the stock sky130hd flow
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIBS     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = vaslo_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/vaslo_logic.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# The default Verilog reader does not take this SystemVerilog, so the flow's
# own slang front end reads it.
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 30
export CORE_MARGIN        = 4

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Thirteen registers on two clock nets need no large buffer. Left to itself
# the flow builds both trees of clkbuf_16, which every whole-converter
# testbench then simulates as transistors.
export CTS_BUF_LIST       = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
