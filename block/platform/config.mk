# the ubchain platform: ubchain's cells on the high-speed row's technology
export PROCESS = 130

export TECH_LEF = $(PLATFORM_DIR)/lef/ubchain.tlef
export SC_LEF = $(PLATFORM_DIR)/lef/ubchain_cells.lef
export LIB_FILES = $(PLATFORM_DIR)/lib/ubchain__tt_025C_1v80.lib
export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/*.gds)

export DONT_USE_CELLS =
export FILL_CELLS = FILL_1
export TIEHI_CELL_AND_PORT = TIEHL HI
export TIELO_CELL_AND_PORT = TIEHL LO
export MIN_BUF_CELL_AND_PORTS = BUF_2 A X
export ABC_DRIVER_CELL = BUF_2
export ABC_LOAD_IN_FF = 5

export PLACE_SITE = ubchain_site
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = TAP
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export PLACE_DENSITY ?= 0.50

export MIN_ROUTING_LAYER = met1
export MIN_CLK_ROUTING_LAYER = met3
export MAX_ROUTING_LAYER = met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sky130hd.lyt
export FILL_CONFIG = $(PLATFORM_DIR)/fill.json
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
