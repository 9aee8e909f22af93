# ============================================================================
# wetick_logic.sdc  clocks, ports and crossings of the wetick logic
# ============================================================================

# ring_period_ns and event_period_ns may be set before this file is read:
# the power run sets the ring's own 125 ns and the mean event spacing of its
# activity run. The flow times the logic at 50 ns for both.
if {![info exists ring_period_ns]}  { set ring_period_ns 50.0 }
if {![info exists event_period_ns]} { set event_period_ns 50.0 }
set reference_period_ns 500.0

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name clk_ref  -period $reference_period_ns [get_ports clk_ref]
create_clock -name ring_clk -period $ring_period_ns      [get_ports ring_clk]

# Events are at least 3 us apart. evt is timed as a 50 ns clock, so paths
# from evt flops must settle well inside the two ring cycles before their
# record is built.
create_clock -name evt -period $event_period_ns [get_ports evt]

# Coarse clock: pre[1], a quarter of the ring rate, whose falling edge
# clocks the coarse count. It is placed on the buffer after the prescaler
# register, not on the register itself.
create_generated_clock -name coarse_clk -source [get_ports ring_clk] -divide_by 4 \
    [get_pins timer.divider_output.buffer_cell/X]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set reference_inputs [get_ports {rst_n cal_load cal_code_in[*] rec_ack}]
set event_inputs     [get_ports {latch_word[*] level[*] dir}]
set reference_outputs [get_ports {ring_en code[*] cal_done count_pass[*] count_fail[*] rec[*] rec_valid}]

set_input_delay  -clock clk_ref -max 100.0 $reference_inputs
set_input_delay  -clock clk_ref -min 0.0   $reference_inputs
set_output_delay -clock clk_ref -max 100.0 $reference_outputs
set_output_delay -clock clk_ref -min 0.0   $reference_outputs

# Level and dir are valid 3 ns before evt rises, and the latch word from
# the hit, at least 5 ns before. All three hold until evt falls, 25 ns or
# more after it rises.
set_input_delay -clock evt -max [expr {$event_period_ns - 3.0}] $event_inputs
set_input_delay -clock evt -min 10.0 $event_inputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# The kit's Liberty sets no fanout limit, and this OpenROAD's clock tree
# builder stops with a segmentation fault in its fanout check without one
set_max_fanout 16 [current_design]

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# Gray pointers, the data words behind them and the frozen count: from the
# ring domain into clk_ref, bounded to one constraint period of ring_clk.
# The pointers change one bit a write, and a word or the count is read only
# when it has been still for at least one clk_ref cycle.
set_max_delay 50.0 -ignore_clock_latency -from [get_clocks {ring_clk coarse_clk}] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks {ring_clk coarse_clk}] -to [get_clocks clk_ref]

# Read pointer (Gray) into its synchroniser on the coarse clock
set_max_delay 50.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks {ring_clk coarse_clk}]
set_false_path -hold -from [get_pins {records.read_gray*/CLK}] -to [get_clocks coarse_clk]

# count_clear on the timer's asynchronous clears. It falls at the clk_ref
# edge that starts the ring, so it must reach the clears before the first
# ring_clk edge, one ring phase later (9 ns at 8 MHz): recovery is held to
# 5 ns. The ring has been stopped for a whole clk_ref cycle when it falls,
# and stays stopped while it rises, so removal is timed from zero.
set_max_delay 5.0 -ignore_clock_latency -from [get_pins calibration.count_clear*/CLK] \
    -to [get_clocks {ring_clk coarse_clk}]
set_min_delay 0.0 -ignore_clock_latency -from [get_pins calibration.count_clear*/CLK] \
    -to [get_clocks {ring_clk coarse_clk}]

# cal_done enables the evt toggle. It rises once after reset, and an evt in
# the same instant is either recorded or not, both allowed; the toggle's
# synchroniser takes a late resolution.
set_max_delay 50.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks evt]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks evt]

# Event toggle into the two-flop synchroniser, and the held level, dir,
# latch word and prescaler copies, read two to three ring cycles after evt
set_max_delay 50.0 -ignore_clock_latency -from [get_clocks evt] -to [get_clocks {ring_clk coarse_clk}]
set_false_path -hold -from [get_clocks evt] -to [get_clocks {ring_clk coarse_clk}]

# Prescaler copies taken at evt. The decoded phase picks the copy whose edge
# is at least one phase (9 ns) from evt, so the path from the prescaler
# flops to the holding flops is held to 3 ns.
set_max_delay 3.0 -ignore_clock_latency -from [get_clocks {ring_clk}] -to [get_clocks evt]
set_false_path -hold -from [get_clocks ring_clk] -to [get_clocks evt]

# rst_n is released on clk_ref while the ring is stopped, and the ring
# stays stopped for two more reference cycles. The evt and ring domains see
# it as an asynchronous input, bounded to half a reference cycle from the
# clk_ref edge (its 100 ns input delay included).
set_max_delay 250.0 -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks {ring_clk coarse_clk evt}]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks {ring_clk coarse_clk evt}]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05
