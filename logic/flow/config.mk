FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LOGIC_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = savwake_cal
export DESIGN_NICKNAME = savwake_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(LOGIC_DIR)/savwake_cal.sv
export SDC_FILE = $(FLOW_DIR)/savwake_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

# The CTS stage clears SDC_FILE, so the post-tree repair reads the SDC under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SAVWAKE_SDC = $(SDC_FILE)

export NUM_CORES = 2
