# keep every cell of the RTL as drawn: without this the repair steps size CARRYN_1 up, remove
# BUF_2 and delete cells whose second output is unused; the supplies are connected first,
# because global_connect skips a cell that is marked dont_touch
source $::env(PLATFORM_DIR)/global_connect.tcl
set_dont_touch [get_cells *]
