PDK_ROOT ?= /opt/pdk
flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
hd_lib   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lierz_logic
export PLATFORM    = sky130hd

# the project's own netlist, the one the logic bench simulates
export SYNTH_NETLIST_FILES = $(flow_dir)/../build/logic/lierz_logic.v
export SDC_FILE            = $(flow_dir)/lierz_logic.sdc

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(hd_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(hd_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# repair
export HOLD_SLACK_MARGIN = 0.05

# each corner's slack and d's paths, after the final report
export POST_FINAL_REPORT_TCL = $(flow_dir)/final_corners.tcl

# threads
export NUM_CORES = 2
