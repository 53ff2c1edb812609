# tc_link_check flow configuration

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(BLOCK_DIR)/..)

export DESIGN_NAME = tc_link_check
export DESIGN_NICKNAME = tc_link_check
export PLATFORM = sky130hs

# the structural netlist goes straight to the floorplan
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/tc_link_check.v
export SDC_FILE = $(BLOCK_DIR)/tc_link_check.sdc
export IO_CONSTRAINTS = $(BLOCK_DIR)/pins.tcl

# the library's cells as now built
export ADDITIONAL_LEFS = $(sort $(wildcard $(PROJECT_DIR)/build/lef/tc_*.lef))
export ADDITIONAL_GDS = $(sort $(wildcard $(PROJECT_DIR)/build/gds/tc_*.gds))
export ADDITIONAL_LIBS = $(PROJECT_DIR)/build/lib/tallycheck__tt_025C_1v80.lib

# floorplan
export DIE_AREA = 0 0 60 50
export CORE_AREA = 5 5 55 45

# The platform's logic cells have no netlist here, so the block could not
# pass LVS with one of them in it. Keep the resizer, the port buffers and
# the antenna repair from adding any.
export DONT_USE_CELLS = sky130_fd_sc_hs__*
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/no_platform_cells.tcl
export PRE_RESIZE_TCL = $(BLOCK_DIR)/no_platform_cells.tcl
export PRE_CTS_TCL = $(BLOCK_DIR)/no_platform_cells.tcl
export PRE_GLOBAL_ROUTE_TCL = $(BLOCK_DIR)/no_platform_cells.tcl
export SKIP_ANTENNA_REPAIR = 1
export GPL_TIMING_DRIVEN = 0

# The metrics report after the clock-tree step stops with a domain error on
# a block with no clock.
export SKIP_REPORT_METRICS = 1

# fix the detailed router's seed
export OR_SEED = 1
