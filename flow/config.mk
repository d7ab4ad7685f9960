# PLL control on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pll_control
export DESIGN_NICKNAME = pll_control
export PLATFORM = sky130hd

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Leave abc out of the coarse pass; the flow's own abc step maps the cells
export SYNTH_ARGS = -noabc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Checks of the routed design, in the final report's session
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/checks.tcl

# Take a quarter of the cores that nproc grants, which is one under sign-off
# because it sets OMP_NUM_THREADS to the bench's share. On a design this
# small, more threads only spin.
export NUM_CORES ?= $(shell echo $$(( ($$(nproc) + 3) / 4 )))
