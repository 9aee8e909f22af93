#!/usr/bin/env tclsh
# ============================================================================
# run.tcl  the project's own tests
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set scratch [file join build tests]
file mkdir $scratch

set passed 0
set failed 0
set missed 0
set misses {}
set misses_path [file join tests known_misses.txt]
if {[file exists $misses_path]} {
    set handle [open $misses_path]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} { lappend misses [lindex $line 0] }
    }
    close $handle
}

proc outcome {name ok detail} {
    global passed failed missed misses
    if {$ok} {
        incr passed
        puts "PASS $name"
    } elseif {$name in $misses} {
        incr missed
        puts "MISS $name (listed in tests/known_misses.txt): $detail"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

# ----------------------------------------------------------------------------
# Logic tests in Icarus
# ----------------------------------------------------------------------------

set rtl [lsort [glob rtl/*.sv]]
foreach {name files} {
    logic_cal     {tests/logic/tb_cal.sv tests/logic/ring_model.sv}
    logic_phase   {tests/logic/tb_phase.sv}
    logic_capture {tests/logic/tb_capture.sv tests/logic/ring_model.sv}
    logic_reset   {tests/logic/tb_reset.sv}
    logic_fifo    {tests/logic/tb_fifo.sv}
} {
    set image [file join $scratch $name.vvp]
    if {[catch {exec iverilog -g2012 -o $image {*}$files {*}$rtl 2>@1} message]} {
        outcome $name 0 "iverilog: $message"
        continue
    }
    if {[catch {exec timeout 300 vvp -n $image 2>@1} output]} {
        outcome $name 0 "vvp: [string range $output end-400 end]"
        continue
    }
    puts [string trimright $output]
    if {![regexp -line {^RESULT (\d+)$} $output - count]} {
        outcome $name 0 "no RESULT line"
    } else {
        outcome $name [expr {$count == 0 && ![regexp -line {^FAIL} $output]}] "$count failures"
    }
}

# ----------------------------------------------------------------------------
# Event decoder, phase sweep, bench and flow report readers, reconstruction,
# model and plots
# ----------------------------------------------------------------------------

foreach {name script} {
    events  tests/events/test_events.tcl
    cosim   tests/events/test_cosim.tcl
    noise   tests/events/test_noise.tcl
    job     tests/events/test_job.tcl
    crossed tests/crossed/test_crossed.tcl
    phases  tests/timebase/test_phases.tcl
    cycles  tests/core/test_cycles.tcl
    decks   tests/timebase/test_decks.tcl
    recon   tests/recon/test_recon.tcl
    params  tests/params/test_params.tcl
    model   tests/model/test_model.tcl
    plots   tests/plots/test_plots.tcl
    flow    tests/flow/test_flow.tcl
} {
    set status [catch {exec tclsh $script 2>@1} output]
    puts [string trimright $output]
    if {![regexp -line "^$name: (\\d+) passed, (\\d+) failed\$" $output - good bad]} {
        outcome $name 0 "no summary line"
    } else {
        outcome $name [expr {$status == 0 && $bad == 0 && $good > 0}] "$bad of [expr {$good + $bad}] cases failed"
    }
}

puts "tests: $passed passed, $failed failed"
if {$missed > 0} { puts "listed misses: $missed" }
exit [expr {$failed > 0}]
