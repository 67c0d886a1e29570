export PROCESS = 130

# technology and cells
export TECH_LEF = $(PLATFORM_DIR)/lef/ovel_lv.tlef
export SC_LEF = $(PLATFORM_DIR)/lef/ovel_lv_merged.lef
export LIB_FILES = $(PLATFORM_DIR)/lib/ovel_lv__tt_025C_0v50.lib $(ADDITIONAL_LIBS)
# the flow times every step at both corners of the Liberty
export CORNERS = typical slow
export TYPICAL_LIB_FILES = $(PLATFORM_DIR)/lib/ovel_lv__tt_025C_0v50.lib $(ADDITIONAL_LIBS)
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/ovel_lv__ss_n40C_0v50.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/*.gds) $(ADDITIONAL_GDS)
export DONT_USE_CELLS +=

# The platform has no latch, clock-gate or adder map, so synthesis keeps to
# ovel_lv cells. buf_2, conb_1 and fill_1 are not drawn yet, and the central
# block replaces or skips every step that would use them.
export TAP_CELL_NAME = ovel_lv__tapvpwrvgnd_1
export FILL_CELLS ?= ovel_lv__fill_1
export TIEHI_CELL_AND_PORT ?= ovel_lv__conb_1 HI
export TIELO_CELL_AND_PORT ?= ovel_lv__conb_1 LO
export MIN_BUF_CELL_AND_PORTS ?= ovel_lv__buf_2 A X
export ABC_DRIVER_CELL ?= ovel_lv__buf_2
export ABC_LOAD_IN_FF = 5

# sizing
export MATCH_CELL_FOOTPRINT = 1

# floorplan
export PLACE_SITE = ovel_lv_unit
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

# place
export PLACE_DENSITY ?= 0.50

# route
export MIN_ROUTING_LAYER = met1
export MIN_CLK_ROUTING_LAYER = met3
export MAX_ROUTING_LAYER = met5
export ROUTING_LAYER_ADJUSTMENT ?= 0.2

# final layout and extraction
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/$(PLATFORM).lyt
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

# power
export PWR_NETS_VOLTAGES ?= VDD 0.5
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
export REMOVE_CELLS_FOR_LEC = ovel_lv__tapvpwrvgnd*
