FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LOGIC_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = savwake_logic
export DESIGN_NICKNAME = savwake_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(LOGIC_DIR)/,savwake_sync.sv savwake_calibration.sv savwake_correlator.sv savwake_sar.sv savwake_logic.sv)
export SDC_FILE = $(FLOW_DIR)/savwake_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 150 150
export CORE_AREA = 5 5 145 145

# The CTS stage clears SDC_FILE, so the post-tree repair reads the SDC under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SAVWAKE_SDC = $(SDC_FILE)

# hold is timed at a short period, where float32 slack resolves the derate
export SAVWAKE_HOLD_SDC = $(FLOW_DIR)/savwake_logic_hold.sdc

export NUM_CORES = 2
