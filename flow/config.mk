# ----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the access sequencer
# ----------------------------------------------------------------------------
# Read by the stock flow's Makefile as DESIGN_CONFIG; paths count from here.

SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW)/..)
KIT_LIB        := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME        = ottram_seq
export DESIGN_NICKNAME    = ottram_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SEQUENCER_ROOT)/rtl/ottram_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQUENCER_FLOW)/constraint.sdc
export SEQUENCER_SDC      = $(SEQUENCER_FLOW)/constraint.sdc

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v35.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v65.lib

# floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# kept cells
# The delay chain and the window gates leave the flow as instantiated.
# Output ports are not buffered, so each window leaves through its own gate.
export PRE_FLOORPLAN_TCL = $(SEQUENCER_FLOW)/keep_cells.tcl
export DONT_BUFFER_PORTS = 1

# timing repair
# The tree's repair runs in the hook, on propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# route
export OR_SEED = 1
