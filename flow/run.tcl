#!/usr/bin/env tclsh
# ============================================================================
# run.tcl  stock OpenROAD flow of the logic and its power
# ============================================================================

# tclsh flow/run.tcl [folder]: the flow runs in folder (build/flow by
# default), never in $FLOW_HOME. It ends with the routed design in
# results/, the flow's reports, and power.rpt from a gate-level run of the
# routed netlist at 8 MHz.

set root   [file normalize [file join [file dirname [info script]] ..]]
set folder [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build flow]}]]
file mkdir $folder
cd $folder
set env(WETICK_ROOT) $root
set results [file join $folder results sky130hd wetick_logic base]
set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]

# Flow, from synthesis to the final report, on two cores
file delete -force logs objects reports results
exec make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join $root flow config.mk] \
    WETICK_ROOT=$root NUM_CORES=2 >& flow.log

# Activity: the routed netlist with the kit's cell models, unit delay in
# the flops only, so no clock edge races its own data
exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o activity.vvp \
    [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v] \
    [file join $results 6_final.v] [file join $root flow activity.sv] \
    [file join $root tests logic ring_model.sv] >& activity.log
exec vvp -n activity.vvp >>& activity.log

# Power
set env(RESULTS)      $results
set env(ACTIVITY_VCD) [file join $folder activity.vcd]
exec openroad -no_init -exit [file join $root flow power.tcl] >& power.rpt
