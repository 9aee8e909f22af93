#!/usr/bin/env tclsh
# ============================================================================
# logic.tcl  logic reset test in Icarus
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $folder
set image [file join $folder tb_reset.vvp]

if {[catch {
    exec iverilog -g2012 -o $image [file join $root tests logic tb_reset.sv] \
        {*}[lsort [glob [file join $root rtl *.sv]]] 2>@1
    set output [exec vvp -n $image 2>@1]
} message]} {
    puts stderr "logic: $message"
    exit 1
}
if {![regexp -line {^reset_unknowns = (\d+)$} $output - unknowns]} {
    puts stderr "logic: the reset test printed no count\n$output"
    exit 1
}
puts "reset_unknowns = $unknowns"
