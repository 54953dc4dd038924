flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
liberty_dir = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = alyramp_ctrl
export DESIGN_NICKNAME = alyramp_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(flow_dir)/../rtl/alyramp_ctrl.sv)
export SDC_FILE = $(flow_dir)/constraint.sdc

# the default front end stops on a return inside a function
export SYNTH_HDL_FRONTEND = slang

# timing corners
# There is no 125 C Liberty. Of the two 1.60 V ss views the -40 C one is the slower for this
# logic (temperature inversion at low supply), so it stands in for ss 1.71 V 125 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# timing repair
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Timing repair after the tree runs in the hook instead, on the constraints read again once the
# tree is built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export ALYRAMP_CONSTRAINTS = $(SDC_FILE)

# conb_1 padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(flow_dir)/padding.tcl
export PRE_CTS_TCL = $(flow_dir)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(flow_dir)/padding.tcl

# dfrtn_1, the only falling-edge flop with a clear, needs more clock to output and setup at ss
# than dfrtp_1 and has a longer removal time. With it the phi falling-edge toggles miss 620 MHz at
# slow, and the release of their reset misses removal. Those registers become dfrtp_1 behind a
# clock inverter instead.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfrtn_1

# per-corner slacks and unrouted nets beside the flow's own final report
export POST_FINAL_REPORT_TCL = $(flow_dir)/final_checks.tcl

export OR_SEED = 1
export NUM_CORES = 2
