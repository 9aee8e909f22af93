#!/usr/bin/env tclsh
# ============================================================================
# cal.tcl  code search on the core with the logic under d_cosim
# ============================================================================

source [file join [file dirname [info script]] cosim.tcl]

namespace eval cal {}

# Deck of the core, its bias and the logic, run until stop_us
proc cal::deck {settings image stop_us} {
    set vdd [dict get $settings vdd]
    set half [expr {$vdd / 2}]
    set text [format {* wetick calibration bench
.include %s
.include %s
%s
* Core, no event during the search
vhold hold 0 0
xcore en d0 d1 d2 d3 d4 ib_dac hold q1 q2 q3 q4 q5 q6 q7 ring_clk vdd vss wetick_core
vevt evt 0 0
vlevel0 level0 0 0
vlevel1 level1 0 0
vlevel2 level2 0 0
vdir dir 0 0
} [dict get $settings header] [dict get $settings netlist] [cosim::bias_lines]]
    append text [cosim::input_lines $settings 0 0]
    append text [cosim::logic_lines $image $vdd]
    append text [format {
.control
set num_threads=1
save ring_clk cal_done rst_n en
tran 1n %gu 0 2n
rusage totiter accept rejected time
meas tran t_release when v(rst_n)=%g rise=1
meas tran t_done when v(cal_done)=%g rise=1
let from = t_done + 1e-9
meas tran t_first when v(ring_clk)=%g rise=2 td=$&from
meas tran t_last when v(ring_clk)=%g rise=42 td=$&from
%s.endc
.end
} $stop_us $half $half $half $half [cosim::en_start_lines $half]]
    return $text
}

proc cal::main {} {
    set settings [cosim::settings]
    set folder [dict get $settings dir]
    set image [cosim::compile $folder]
    set deck [file join $folder cal.sp]
    cosim::write $deck [cal::deck $settings [cosim::image_name $image $folder] 106]
    cd $folder
    set text [cosim::run $folder $deck]

    set release [cosim::measure $text t_release]
    set done    [cosim::measure $text t_done]
    set first   [cosim::measure $text t_first]
    set last    [cosim::measure $text t_last]
    set log     [cosim::read_log $folder]
    if {![dict exists $log cal_done]} {
        error "the search did not finish"
    }
    cosim::check_outputs $log $done [cosim::measure $text en_starts]
    lassign [cosim::rusage $text] seconds steps

    puts [format "done_us = %.3f" [expr {($done - $release) * 1e6}]]
    puts [format "freq_mhz = %.4f" [cosim::frequency_mhz $first $last 40]]
    puts "code = [dict get $log code]"
    puts "count_pass = [dict get $log count_pass]"
    puts "count_fail = [dict get $log count_fail]"
    puts [format "cpu_s = %.1f" $seconds]
    puts "steps = $steps"
    puts [format "reversal_ps = %.1f" [cosim::reversal_ps $text]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch cal::main message]} {
        puts stderr "cal: $message"
        exit 1
    }
}
