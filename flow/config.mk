# ==============================================================================
# config.mk: ORFS configuration of the calibration logic
# ==============================================================================

# project root, from this file's own place (ORFS includes it by absolute path)
TOPLARK_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = calib_logic
export PLATFORM    = sky130hd

# package first; calib_cosim.sv is the ngspice wrapper, not logic
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(TOPLARK_ROOT)/rtl/calib_constants_pkg.sv \
                       $(TOPLARK_ROOT)/rtl/calib_logic.sv \
                       $(TOPLARK_ROOT)/rtl/code_search.sv \
                       $(TOPLARK_ROOT)/rtl/crossing_counter.sv \
                       $(TOPLARK_ROOT)/rtl/synchronizer.sv
export SDC_FILE = $(TOPLARK_ROOT)/flow/constraint.sdc

# repair at both ends, as sign-off times them
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold repaired 200 ps past zero: the routed, min-RC slack comes out
# about 80 ps below the global route's estimate.
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export CORE_MARGIN      = 4

# tie cells padded before each legalisation
export PRE_DETAIL_PLACE_TCL = $(TOPLARK_ROOT)/flow/pad_ties.tcl
export PRE_CTS_TCL          = $(TOPLARK_ROOT)/flow/pad_ties.tcl
export PRE_GLOBAL_ROUTE_TCL = $(TOPLARK_ROOT)/flow/pad_ties.tcl
