# sar_ctrl through the stock OpenROAD flow (ORFS) on sky130hd. flow/run_flow.sh passes this file as DESIGN_CONFIG.

CTRL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM        = sky130hd

# SystemVerilog through Yosys's built-in slang front end
export VERILOG_FILES      = $(CTRL_FLOW_DIR)/../rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CTRL_FLOW_DIR)/sar_ctrl.sdc
# The flow reads ABC's target from the SDC's text, where the period is a variable; name it here (71.4 ns)
export ABC_CLOCK_PERIOD_IN_PS = 71400

# Both corners are timed and repaired in every stage. Slow: ss, -40 C, 1.60 V, the specification's cold corner
# at its 1.7 V floor less 0.1 V of supply drop. Fast: ff, -40 C, 1.95 V, the fastest cells over the operating
# range (at 1.9 V the cold die is the faster one), for hold.
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# 110 registers, three clock gates and about 680 cells after repair (7,200 um2): at 35 % the die is 138 um square,
# which routes in a few passes and leaves room around the 60 pins
export CORE_UTILIZATION = 35
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55
# Clock tree: the flow's default builds it of clkbuf_16, which is more drive than the sinks need: the gated clock's
# registers, the trim, frame and strobe gates, and the registers behind the trim and frame gates. Buffers of drive 2
# and 4 serve them with the timing met. CLK's only sink is the first gate, so no buffer of the tree switches while
# the converter idles. The tree is built without balancing the latencies across the gates (-no_insertion_delay) and
# without dummy loads on its leaves (-dont_use_dummy_load): the balancing puts a chain of delay buffers on gclk,
# which switches in every cycle of a frame, most of them between gclk and the strobe gate alone, a delay that
# ckc_enable's register does not see; the skew left between the gated trees is timed at both corners
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} -no_insertion_delay -dont_use_dummy_load
# No port buffers: each output leaves its register or gate for the top level's buf_2 a short wire away, and the
# inputs come from a buf_2 (the SDC's driving cell); buffers on the 54 ports would switch with B, T, CKC and DEC
export DONT_BUFFER_PORTS = 1

# Timing repair. Port budgets count from the built tree's mean arrival, so the flow's own repair after the
# tree is replaced by post_cts.tcl, which reads the SDC again once the tree is there. The SDC's path goes
# under a name of its own, since the flow unsets SDC_FILE before that stage.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CTRL_FLOW_DIR)/post_cts.tcl
export CTRL_FLOW_SDC          = $(SDC_FILE)
# 100 ps above zero at the fast corner, against the difference between the flow's RC estimates and extraction
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT    = 100
