export DESIGN_NAME = compare8
export DESIGN_NICKNAME = central
export PLATFORM = ovel_lv

# the netlist is already in ovel_lv cells, so synthesis only copies it
export SYNTH_NETLIST_FILES = $(DESIGN_HOME)/central/compare8.v
export SDC_FILE = $(DESIGN_HOME)/central/compare8.sdc

# room for the router between the cells, and the taps fill what is left
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
# a ring for the ports' met2 and met3 wires outside the rows
export CORE_MARGIN = 4
# global placement's target must stand above the core utilization
export PLACE_DENSITY = 0.55

# buffer_ports would need a buffer, and the library has none yet
export DONT_BUFFER_PORTS = 1
# the netlist has no constant, and there is no tie cell to repair
export SKIP_REPAIR_TIE_FANOUT = 1
# floorplan's repair_timing and resize's repair_design stop on RSZ-0022 without a buffer
export PRE_FLOORPLAN_TCL = $(DESIGN_HOME)/central/skip_repair.tcl
export PRE_RESIZE_TCL = $(DESIGN_HOME)/central/skip_repair.tcl
# the clock is virtual, and clock tree synthesis looks for a buffer first
export PRE_CTS_TCL = $(DESIGN_HOME)/central/skip_clock_tree.tcl
# repair_timing after the clock tree needs a buffer
export SKIP_CTS_REPAIR_TIMING = 1
# so do repair_design and repair_timing after global route
export SKIP_INCREMENTAL_REPAIR = 1
# the one-site tap fills every gap, so that no row leaves an n-well gap under the 1.27 um spacing
export FILL_CELLS = ovel_lv__tapvpwrvgnd_1
# timing-driven placement sizes virtual buffers, and there is no buffer
export GPL_TIMING_DRIVEN = 0
