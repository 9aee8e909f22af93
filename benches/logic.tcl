#!/usr/bin/env tclsh
# ============================================================================
# logic.tcl  logic bench around the model and reset test in Icarus
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $folder
set rtl [lsort [glob [file join $root rtl *.sv]]]
set broken 0

# One testbench: compile, run, and read its figure
proc figure {name top files arguments pattern} {
    global folder
    set image [file join $folder $name.vvp]
    if {[catch {
        exec iverilog -g2012 -s $top -o $image {*}$files 2>@1
        set output [exec vvp -n $image {*}$arguments 2>@1]
    } message]} {
        puts stderr "logic: $name: $message"
        return ""
    }
    set handle [open [file join $folder $name.log] w]
    puts $handle $output
    close $handle
    foreach line [split $output \n] {
        if {[regexp {^FAIL } $line]} { puts $line }
    }
    if {![regexp -line $pattern $output - value]} {
        puts stderr "logic: $name printed no count\n$output"
        return ""
    }
    return $value
}

# Bench around the model with the typical parameters
set model [lsearch -all -inline -not [lsort [glob [file join $root model *.sv]]] *wetick_model_run.sv]
set failures [figure tb_model tb_model \
    [list [file join $root tests logic tb_model.sv] {*}$model {*}$rtl] \
    [list +params=[file join $root tests cases model_typical.params]] {^failures = (\d+)$}]
if {$failures eq ""} {
    set broken 1
} else {
    puts "failures = $failures"
}

# Reset test
set unknowns [figure tb_reset tb_reset [list [file join $root tests logic tb_reset.sv] {*}$rtl] \
    {} {^reset_unknowns = (\d+)$}]
if {$unknowns eq ""} {
    set broken 1
} else {
    puts "reset_unknowns = $unknowns"
}

exit $broken
