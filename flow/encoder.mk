# make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/encoder.mk [WORK_HOME=...]
ENCODER_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM         = ihp-sg13g2
export DESIGN_NAME      = encoder_drive
export DESIGN_NICKNAME  = encoder
export WORK_HOME       ?= $(ENCODER_ROOT)/build/flow

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(ENCODER_ROOT)/rtl/encoder.sv $(ENCODER_ROOT)/synth/encoder_drive.sv
export SDC_FILE           = $(ENCODER_ROOT)/flow/encoder.sdc
export ABC_CLOCK_PERIOD_IN_PS = 5000

# setup repaired at slow, hold at fast
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export PLACE_PINS_ARGS  = -min_distance 2 -min_distance_in_tracks
export CORE_MARGIN      = 2
export PDN_TCL          = $(ENCODER_ROOT)/flow/pdn.tcl

# the placer removes the wrapper's output buffers, so the port buffers take their size
export BUFFER_PORTS_ARGS = -buffer_cell sg13g2_buf_2

# the platform's tracks miss the cells' grid
export MAKE_TRACKS   = $(ENCODER_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(ENCODER_ROOT)/flow/fastroute.tcl

# the liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(ENCODER_ROOT)/flow/encoder_report.tcl
export ENCODER_SDC           = $(SDC_FILE)

export NUM_CORES = 2
