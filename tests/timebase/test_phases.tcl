#!/usr/bin/env tclsh
# ============================================================================
# test_phases.tcl  readers of the phase sweep bench
# ============================================================================

source [file join [file dirname [info script]] .. events harness.tcl]
source [file join $root benches phases.tcl]

set scratch [file join $root build tests phases]
file mkdir $scratch

# Crossings of a triangle 0 1 2 1 0 at 1.5: rising at 1.5 s, falling at 2.5 s
set times {0 1 2 3 4}
set values {0 1 2 1 0}
set up [phases::crossings $times $values 1.5 1]
set down [phases::crossings $times $values 1.5 -1]
result crossing_rise [expr {$up eq "1.5"}] "rising at $up"
result crossing_fall [expr {$down eq "2.5"}] "falling at $down"

result sample_known [expr {abs([phases::sample $times $values 2.25] - 1.75) < 1e-12}] "sample"
expect_error sample_outside {phases::sample $times $values 5} "*outside*"

# Ring states as the logic decodes them
result state_stopped [expr {[phases::state 1010101] == 13}] "1010101"
result state_first [expr {[phases::state 1010100] == 0}] "1010100"
result state_half [expr {[phases::state 0101011] == 7}] "0101011"
result state_invalid [expr {[phases::state 1111111] == -1}] "1111111"
expect_error state_garbled {phases::state 10101} "*not 7 bits*"

# Hits every 1/700 of a period over states with known steps. A phase's
# boundaries lie within one hit of the truth, so a step within 2/700.
proc hits_for {steps} {
    set bounds {}
    set edge 0.0
    foreach step $steps {
        lappend bounds $edge
        set edge [expr {$edge + $step / 14.0}]
    }
    set hits {}
    for {set index 0} {$index < 700} {incr index} {
        set position [expr {($index + 0.37) / 700.0}]
        set state 13
        for {set k 0} {$k < 14} {incr k} {
            if {$position >= [lindex $bounds $k]} { set state $k }
        }
        # the sweep starts the period at an arbitrary state
        set shifted [expr {fmod($position + 0.3, 1.0)}]
        lappend hits [list $shifted $state]
    }
    return $hits
}

foreach {name steps} {
    short_first {0.6 1.4 1 1 1 1 1 1 1 1 1 1 1 1}
    short_last  {1 1 1 1 1 1 1 1 1 1 1 1 1.4 0.6}
} {
    lassign [phases::boundaries [hits_for $steps]] bounds gap
    set found [phases::steps $bounds]
    set worst 0.0
    foreach a $steps b $found {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    result steps_$name [expr {$worst < 2.0 * 14 / 700}] "steps $found"
    result min_$name [expr {abs([tcl::mathfunc::min {*}$found] - 0.6) < 0.04}] "shortest"
    result max_$name [expr {abs([tcl::mathfunc::max {*}$found] - 1.4) < 0.04}] "longest"
    result gap_$name [expr {abs($gap - 1.0 / 700) < 1e-9}] "gap $gap"
}

# A state never seen, states out of order, and too few hits must fail
set hits [hits_for {1 1 1 1 1 1 1 1 1 1 1 1 1 1}]
set missing [lsearch -all -inline -not -index 1 $hits 5]
expect_error boundaries_missing {phases::boundaries $missing} "*13 of the 14*"
set backwards [lmap hit $hits {list [expr {1.0 - [lindex $hit 0]}] [lindex $hit 1]}]
expect_error boundaries_backwards {phases::boundaries $backwards} "*follows*"
expect_error boundaries_few {phases::boundaries [lrange $hits 0 10]} "*only*"
expect_error steps_short {phases::steps {0 0.1}} "*14 boundaries*"

# One pass of a sweep: hits 1/280 of a period apart over 1.2 periods, the
# late ones read back half a hit early. The last 281 hits span one period.
set positions {}
for {set index 0} {$index < 336} {incr index} {
    set position [expr {fmod(0.55 + $index / 280.0, 1.0)}]
    if {$index >= 300} { set position [expr {fmod($position + 1.0 - 0.5 / 280, 1.0)}] }
    lappend positions $position
}
set kept [phases::last_period $positions]
result last_period_known [expr {$kept == 336 - 281}] "kept from $kept"
expect_error last_period_short {phases::last_period [lrange $positions 0 200]} "*span only*"

# Steady period: 16 cycles of 125 ns after 2.5 us
set rises {}
for {set k 0} {$k < 40} {incr k} { lappend rises [expr {1e-6 + $k * 125e-9}] }
result steady_known [expr {abs([phases::steady $rises] - 125e-9) < 1e-15}] "period"
expect_error steady_few {phases::steady [lrange $rises 0 20]} "*edges*"

# Position in the period: edges every 125 ns with 0.4 ns of alternating
# error; a hit 40 ns after an edge is at 0.32 of the period
set noisy {}
for {set k 0} {$k < 40} {incr k} { lappend noisy [expr {1e-6 + $k * 125e-9 + ($k % 2 ? 0.4e-9 : -0.4e-9)}] }
set here [phases::position $noisy [expr {1e-6 + 20 * 125e-9 + 40e-9}]]
result position_known [expr {abs($here - 0.32) < 0.002}] "position $here"
set late [phases::position $noisy [expr {1e-6 + 20 * 125e-9 + 100e-9}]]
result position_late [expr {abs($late - 0.8) < 0.002}] "position $late"
expect_error position_edge {phases::position $noisy 1.1e-6} "*too few*"

# Data files
set path [file join $scratch good.data]
set handle [open $path w]
puts $handle " time v(en) v(ring_clk)"
puts $handle " 0.0 0.0 1.8"
puts $handle " 1e-9 0.9 0.0"
close $handle
set data [phases::read_data $path]
result data_known [expr {[dict get $data ring_clk] eq {1.8 0.0} && [dict get $data en] eq {0.0 0.9}}] "read $data"
set handle [open $path a]
puts $handle " 2e-9 nan 0.0"
close $handle
expect_error data_garbled {phases::read_data $path} "*not a number*"
file delete $path
expect_error data_missing {phases::read_data $path} "*no data file*"

finish phases
