# Duftank counter, ORFS configuration

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = duftank_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/duftank_counter.sv
export SDC_FILE = $(FLOW_DIR)/duftank_counter.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and report at the slow and fast ends of 1.71 to 1.89 V and -40 to 85 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# A single thread is plenty for a block of this size
export NUM_CORES = 1

# Netlist with supply pins for the SPICE conversion
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/write_netlist.tcl
