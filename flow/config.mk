# sram64x4_bist flow settings

export DESIGN_NAME = sram64x4_bist
export DESIGN_NICKNAME = sram64x4_bist
export PLATFORM = sky130hd

export PROJECT_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/march_c.sv $(PROJECT_ROOT)/rtl/sram64x4_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/sram64x4_bist.sdc

# slow and fast corners
# The slow corner is the hot one at 1.60 V, the fast one cold at 1.95 V. The
# kit's views closest to the macro's 1.62 V and 1.98 V ends and its -40 C to
# 85 C range.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# repair hold with some room to spare
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# report the port paths after the final timing
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/port_paths.tcl

# map for area at the 20 ns period
export ABC_CLOCK_PERIOD_IN_PS = 20000
export ABC_AREA = 1
