# ======================================================================
# config.mk    flow configuration of the muller_pipeline block
# ======================================================================

export DESIGN_NAME  = muller_pipeline
export PLATFORM     = throughfifo
export DESIGN_DIR  := $(abspath $(dir $(DESIGN_CONFIG)))
export PLATFORM_DIR = $(abspath $(DESIGN_DIR)/../build/platform)

export VERILOG_FILES       = $(DESIGN_DIR)/muller_pipeline.v
export SYNTH_NETLIST_FILES = $(DESIGN_DIR)/muller_pipeline.v
export SDC_FILE            = $(DESIGN_DIR)/constraint.sdc

export POST_SYNTH_TCL = $(DESIGN_DIR)/dont_touch.tcl
export PRE_RESIZE_TCL = $(DESIGN_DIR)/no_buffer.tcl
export PRE_CTS_TCL    = $(DESIGN_DIR)/no_buffer.tcl

# The core holds one met4 and one met5 stripe of each supply.
export DIE_AREA  = 0 0 49.92 53.28
export CORE_AREA = 4.80 6.66 45.12 46.62

# The netlist must come through unchanged, and the library has no
# buffer or antenna diode, so every repair step is off. REMOVE_ABC_BUFFERS
# takes the floorplan's repair_timing out.
export GPL_TIMING_DRIVEN            = 0
export DONT_BUFFER_PORTS            = 1
export REMOVE_ABC_BUFFERS           = 1
export SKIP_CTS_REPAIR_TIMING       = 1
export SKIP_INCREMENTAL_REPAIR      = 1
export SKIP_ANTENNA_REPAIR          = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

export NUM_CORES := $(shell nproc)
export OR_SEED    = 7
