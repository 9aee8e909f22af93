#!/usr/bin/env tclsh
# ============================================================================
# test_cosim.tcl  log, measure, power and frequency readers of the benches
# ============================================================================

source [file join [file dirname [info script]] harness.tcl]
source [file join $root benches cosim.tcl]

set scratch [file join $root build tests cosim]
file mkdir $scratch
# Measures
set text "t_done              =  8.775100e-05\nt_first = 8.8e-05\nbad = nan\n"
result measure_value [expr {[cosim::measure $text t_done] == 8.7751e-05}] "read [cosim::measure $text t_done]"
expect_error measure_missing {cosim::measure $text t_last} "*did not run*"
expect_error measure_garbled {cosim::measure $text bad} "*did not run*"

# Power: 10 uA out of a 1.8 V supply, 2 uA into the ladder top at 1.5 V and
# 2 uA back into its bottom at 0.3 V is 18 + 3 - 0.6 uW
set power [cosim::power_uw {1.8 -10e-6 1.5 -2e-6 0.3 2e-6}]
result power_known [expr {abs($power - 20.4) < 1e-9}] "power $power uW"
set swapped [cosim::power_uw {1.8 10e-6 1.5 -2e-6 0.3 2e-6}]
result power_sign [expr {abs($swapped + 15.6) < 1e-9}] "power $swapped uW"
expect_error power_odd {cosim::power_uw {1.8 -10e-6 1.5}} "*pairs*"
expect_error power_garbled {cosim::power_uw {1.8 x}} "*not a number*"

# Frequency: 40 cycles in 5 us is 8 MHz
set frequency [cosim::frequency_mhz 1.0e-5 1.5e-5 40]
result frequency_known [expr {abs($frequency - 8.0) < 1e-9}] "frequency $frequency MHz"
expect_error frequency_swapped {cosim::frequency_mhz 1.5e-5 1.0e-5 40} "*edges*"

# Logic log
set handle [open [file join $scratch logic.log] w]
puts $handle "reset_release 1000.800"
puts $handle "ring_start 2750.799 code 11"
puts $handle "cal_done 2750.799 code 11 count_pass 127 count_fail 129"
puts $handle "evt 17040.503 level 1 dir 1 word 1101010"
puts $handle "record 17481.799 007253"
close $handle
set log [cosim::read_log $scratch]
result log_known [expr {[dict get $log code] == 11 && [dict get $log count_pass] == 127
    && [dict get $log count_fail] == 129 && [dict get $log records] eq {{17481.799 007253}}}] "read $log"

# Progress lines: the latest is taken, in us
set handle [open [file join $scratch logic.log] a]
puts $handle "time 5000.000"
puts $handle "time 10000.000"
close $handle
set log [cosim::read_log $scratch]
result log_time [expr {[dict get $log time] == 10000.0 && [llength [dict get $log records]] == 1}] "read $log"
result progress_known [expr {[cosim::progress_us $scratch] == 10.0}] "[cosim::progress_us $scratch] us"
result progress_none [expr {[cosim::progress_us [file join $scratch absent]] eq ""}] "not empty"

set handle [open [file join $scratch logic.log] a]
puts $handle "record 17481.799 00zz53"
close $handle
expect_error log_garbled {cosim::read_log $scratch} "*unknown line*"
file delete [file join $scratch logic.log]
expect_error log_missing {cosim::read_log $scratch} "*no log*"

# ----------------------------------------------------------------------------
# Log faults and the shim's time reversals
# ----------------------------------------------------------------------------

# The reversal seen at ss, 1.7 V, 85 C, high R and C was 78 ps
set short "Error: time reversal (8.6750606e-05->8.675052827e-05) in Icarus Shim VPI!"
set reversals [cosim::check_log "line\n$short\nmore\n"]
result reversal_short [expr {[llength $reversals] == 1
    && abs([lindex $reversals 0] - 7.7730e-11) < 1e-14}] "reversals $reversals"
result reversal_ps [expr {abs([cosim::reversal_ps "$short\n"] - 77.73) < 0.01}] \
    "[cosim::reversal_ps "$short\n"] ps"
result reversal_none [expr {[cosim::reversal_ps "Total analysis time\n"] == 0}] "not zero"

# 500 ps, swapped times, garbled times, and other faults beside a short one
expect_error reversal_long \
    {cosim::check_log "Error: time reversal (8.6751e-05->8.67505e-05) in Icarus Shim VPI!\n"} \
    "*limit*"
expect_error reversal_swapped \
    {cosim::check_log "Error: time reversal (8.675052827e-05->8.6750606e-05) in Icarus Shim VPI!\n"} \
    "*limit*"
expect_error reversal_garbled \
    {cosim::check_log "Error: time reversal (8.67x5e-05->8.6750e-05) in Icarus Shim VPI!\n"} \
    "*fault*"
expect_error reversal_beside_fault {cosim::check_log "$short\nError: no such vector en\n"} \
    "*no such vector*"
expect_error measure_failed {cosim::check_log "$short\nmeas t_done failed!\n"} "*failed!*"

# ----------------------------------------------------------------------------
# Logic outputs against the circuit
# ----------------------------------------------------------------------------

set log [dict create starts {{1000.8 0} {2750.8 11}} cal_done 86750.606]
cosim::check_outputs $log 8.67508e-05 2
result outputs_known 1 ""
expect_error outputs_lost_start {cosim::check_outputs $log 8.67508e-05 1} "*ring starts*"
expect_error outputs_extra_start {cosim::check_outputs $log 8.67508e-05 3} "*ring starts*"
expect_error outputs_late_done {cosim::check_outputs $log 8.67526e-05 2} "*ns after*"
expect_error outputs_early_done {cosim::check_outputs $log 8.67500e-05 2} "*ns after*"

# Buffers between the logic and the core's digital inputs
set lines [cosim::logic_lines /tmp/none.vvp 1.8]
set buffered 1
foreach pin {en d0 d1 d2 d3 d4} {
    if {![regexp -line "^xbuffer_$pin logic_$pin vss vss vdd vdd $pin sky130_fd_sc_hd__buf_2\$" $lines]} {
        set buffered 0
    }
}
result buffers_present [expr {$buffered && [regexp {\.include \S+sky130_fd_sc_hd\.spice} $lines]
    && ![regexp {\] \[en d4} $lines]}] "buffer lines missing"
set saved $env(PDK_ROOT)
set env(PDK_ROOT) [file join $scratch nokit]
expect_error buffers_no_kit {cosim::logic_lines /tmp/none.vvp 1.8} "*no standard-cell netlist*"
set env(PDK_ROOT) $saved

# Logic image named relative to the folder ngspice runs in, because
# ngspice lowercases the model line that carries it
set run_folder [file join $scratch Run_A]
set image [file join $run_folder wetick_cosim.vvp]
set same [cosim::image_name $image $run_folder]
result image_same_folder [expr {$same eq "wetick_cosim.vvp"}] $same
set below [cosim::image_name $image [file join $run_folder search]]
result image_folder_below [expr {$below eq "../wetick_cosim.vvp"}] $below
expect_error image_uppercase {cosim::image_name [file join $run_folder Logic.vvp] $run_folder} "*not lowercase*"
expect_error image_elsewhere {cosim::image_name /tmp/other/wetick_cosim.vvp $run_folder} "*is not in*"

# Background runs: a short deck ends with its log, a long one is stopped
set short_deck [file join $scratch short.sp]
cosim::write $short_deck "* short\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\necho \"done_mark = 1\"\n.endc\n.end"
set short_log [file join $scratch short.log]
set run [cosim::start $short_deck $short_log $short_log.status.1]
set polls 0
while {[dict get $run result] eq "running" && $polls < 200} {
    after 100
    set run [cosim::poll $run]
    incr polls
}
result start_poll_ends [expr {[dict get $run result] eq "0"}] "result [dict get $run result] after $polls polls"
set text [cosim::run $scratch $short_deck [dict get $run result]]
result start_poll_log [expr {[cosim::measure $text done_mark] == 1}] "log without done_mark"

set long_deck [file join $scratch long.sp]
cosim::write $long_deck "* long\nv1 a 0 sin(0 1 1g)\nr1 a 0 1k\n.control\ntran 1p 1\n.endc\n.end"
set long_log [file join $scratch long.log]
set run [cosim::start $long_deck $long_log $long_log.status.1]
after 500
cosim::stop $run
after 500
set left [expr {[catch {exec pgrep -f $long_deck}] ? "" : "running"}]
result stop_ends_run [expr {$left eq "" && ![file exists $long_log.status.1]}] "ngspice $left"

finish cosim
