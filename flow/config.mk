# ============================================================================
# config.mk  ORFS design settings of the wetick logic
# ============================================================================

# WETICK_ROOT is set by flow/run.tcl to the project's root
export DESIGN_NAME     = wetick_logic
export DESIGN_NICKNAME = wetick_logic
export PLATFORM        = sky130hd

# Sources
# The kit-cell clock gate and inverter replace the behavioural ones
export VERILOG_FILES      = $(filter-out %/wetick_clock_cells.sv,$(sort $(wildcard $(WETICK_ROOT)/rtl/*.sv))) \
                            $(WETICK_ROOT)/flow/wetick_clock_cells.v
export SDC_FILE           = $(WETICK_ROOT)/flow/wetick_logic.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# Without the adder map, ABC folds the phase decoder's distance sums and
# the counters' carries into plain gates: 1154 cells against 1388
export ADDER_MAP_FILE    :=

# Timing corners, the sign-off kit's slow and fast Liberty
LIBERTY                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan and placement
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.55

# Clock trees of clkbuf_1, without dummy loads or latency-balancing delay
# buffers. Left to itself the tree builder put clkbuf_16 everywhere (about
# 1.4 uW each at 8 MHz) and balanced the gated branches with delay buffers,
# for trees of 5 to 60 sinks whose skew hardly matters at these periods;
# hold is repaired after the tree as usual.
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets \
                            -buf_list sky130_fd_sc_hd__clkbuf_1 -root_buf sky130_fd_sc_hd__clkbuf_1 \
                            -dont_use_dummy_load -no_insertion_delay -delay_buffer_derate 0

# Worst slack of both checks at both corners, into 6_corner_slack.rpt
export POST_FINAL_REPORT_TCL = $(WETICK_ROOT)/flow/corner_slack.tcl
