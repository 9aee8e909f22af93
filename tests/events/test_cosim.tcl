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

set handle [open [file join $scratch logic.log] a]
puts $handle "record 17481.799 00zz53"
close $handle
expect_error log_garbled {cosim::read_log $scratch} "*unknown line*"
file delete [file join $scratch logic.log]
expect_error log_missing {cosim::read_log $scratch} "*no log*"

finish cosim
