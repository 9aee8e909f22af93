# ============================================================================
# power.tcl  routed logic's power at 8 MHz with simulated activity
# ============================================================================

# Run by flow/run.tcl in the flow's folder, with WETICK_ROOT, RESULTS and
# ACTIVITY_VCD in the environment

# Typical Liberty, as the specification's power row (1.8 V, 27 C)
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef

# The ring at its calibrated 125 ns, clk_ref at 500 ns as in the flow, and
# evt at the 4 us mean spacing of the activity run, since clock nets take
# their activity from the clock's period, not from the VCD
set ring_period_ns  125.0
set event_period_ns 4000.0
read_sdc $::env(WETICK_ROOT)/flow/wetick_logic.sdc
set_propagated_clock [all_clocks]

read_vcd -scope activity/dut $::env(ACTIVITY_VCD)
report_power -digits 9
