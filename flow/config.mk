PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = lulsa_ctrl
export DESIGN_NICKNAME = lulsa_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/, lulsa_pkg.sv ref_monitor.sv fb_counter.sv lock_detect.sv \
	band_search.sv sequencer.sv regs.sv lulsa_ctrl.sv)
export SDC_FILE = $(PROJECT_DIR)/flow/lulsa_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, so that repair sees both
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Detailed routing reuses the pin access points that global routing stored. Computing them again gave the
# same routing and doubled the step's CPU time.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1
