# flow settings of inc16_arb8; PLATFORM_DIR and BLOCK_DIR are set by ubchain block
export DESIGN_NAME = inc16_arb8
export DESIGN_NICKNAME = inc16_arb8
export PLATFORM = ubchain

export VERILOG_FILES = $(BLOCK_DIR)/inc16_arb8.v
export SDC_FILE = $(BLOCK_DIR)/inc16_arb8.sdc
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55
export SYNTH_HIERARCHICAL = 0
export OR_SEED = 1
export DONT_BUFFER_PORTS = 1
