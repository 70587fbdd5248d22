# ------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the shuttle block
# ------------------------------------------------------------------

BLOCK_FOLDER   := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_FOLDER := $(abspath $(BLOCK_FOLDER)/..)
BUILD_FOLDER   := $(PROJECT_FOLDER)/build
ROW_CELLS      := idv_dfftmr_1 idv_mai3_1 idv_maj3_1 idv_tfilt_s_1

export DESIGN_NAME     = shuttle
export DESIGN_NICKNAME = shuttle
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_FOLDER)/shuttle.v
export SDC_FILE      = $(BLOCK_FOLDER)/shuttle.sdc

# The cells as they are now built, with the project's Liberty of each corner
export ADDITIONAL_LEFS      = $(foreach cell,$(ROW_CELLS),$(BUILD_FOLDER)/lef/$(cell).lef)
export ADDITIONAL_GDS       = $(foreach cell,$(ROW_CELLS),$(BUILD_FOLDER)/gds/$(cell).gds)
export ADDITIONAL_LIBS      = $(BUILD_FOLDER)/lib/tt/identicalvoter_tt.lib
export ADDITIONAL_TYP_LIBS  = $(BUILD_FOLDER)/lib/tt/identicalvoter_tt.lib
export ADDITIONAL_SLOW_LIBS = $(BUILD_FOLDER)/lib/ss/identicalvoter_ss.lib

# Filters and the ring keep their instances and wiring through every repair step.
export PRE_FLOORPLAN_TCL = $(BLOCK_FOLDER)/dont_touch.tcl

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
