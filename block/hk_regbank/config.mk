export DESIGN_NAME = hk_regbank
export DESIGN_NICKNAME = hk_regbank
export PLATFORM = ihp-sg13g2

export BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export PROJECT_DIR := $(abspath $(BLOCK_DIR)/../..)

export VERILOG_FILES = $(BLOCK_DIR)hk_regbank.v
export SDC_FILE = $(BLOCK_DIR)constraint.sdc

export ADDITIONAL_LEFS = $(wildcard $(PROJECT_DIR)/build/lef/ve_*.lef)
export ADDITIONAL_GDS = $(wildcard $(PROJECT_DIR)/build/gds/ve_*.gds)
export LIBERTY_DIR ?= $(PROJECT_DIR)/build/lib
export ADDITIONAL_TYP_LIBS = $(LIBERTY_DIR)/tt/vettedlatch_tt.lib
export ADDITIONAL_SLOW_LIBS = $(LIBERTY_DIR)/ss/vettedlatch_ss.lib
export ADDITIONAL_LIBS = $(ADDITIONAL_TYP_LIBS)
export DONT_USE_CELLS += ve_*

# decap cells break rule M1.b of the kit's deck, so only fill cells fill the rows
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.45

export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)dont_touch.tcl

# the tree is built on CK alone, so that the pulse nets keep their one driver
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets CK
