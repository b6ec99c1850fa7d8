# euplo_cal on sky130hd

export DESIGN_NAME     = euplo_cal
export DESIGN_NICKNAME = euplo_cal
export PLATFORM        = sky130hd

EUPLO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export VERILOG_FILES      = $(EUPLO_ROOT)/rtl/euplo_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(EUPLO_ROOT)/flow/constraint.sdc

# repair and time at the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
SC_LIB_DIR            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55

# repair hold past zero, so the 5% derate and the extraction keep it
export HOLD_SLACK_MARGIN = 0.1

# fix the router's seed
export OR_SEED = 7
