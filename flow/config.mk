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
                       $(TOPLARK_ROOT)/rtl/clock_gate.sv \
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

# Clock tree: in amplify mode only the free clock's branch runs (the
# synchronizers, the output registers and the clock gate, 18 sinks), so its
# buffers set the logic's power there. The platform's clkbuf_16 drew about
# 11 uW each at the fast corner, and balancing the free branch's latency to
# the gated one's added six or seven more in series: the free branch is left
# unbalanced (no insertion delay for the gate), with small buffers, and the
# skew between the branches is left to the hold repair of the data paths.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -no_insertion_delay -root_buf sky130_fd_sc_hd__clkbuf_4 \
                  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4}

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export CORE_MARGIN      = 4

# tie cells padded before each legalisation
export PRE_DETAIL_PLACE_TCL = $(TOPLARK_ROOT)/flow/pad_ties.tcl
export PRE_CTS_TCL          = $(TOPLARK_ROOT)/flow/pad_ties.tcl
export PRE_GLOBAL_ROUTE_TCL = $(TOPLARK_ROOT)/flow/pad_ties.tcl
