#!/usr/bin/env tclsh
# ============================================================================
# test_params.tcl  model parameter readers and the stamp comparison
# ============================================================================

source [file join [file dirname [info script]] .. events harness.tcl]
source [file join $root benches params.tcl]
source [file join $root benches agreement.tcl]
source [file join $root benches model.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Line and delay law
# ----------------------------------------------------------------------------

lassign [params::line {{0 1} {1 3} {2 5}}] offset slope
result line_known [expr {[near $offset 1 1e-12] && [near $slope 2 1e-12]}] "$offset $slope"
expect_error line_one_point {params::line {{0 1}}} "*two points*"
expect_error line_same_x {params::line {{1 1} {1 2}}} "*two different x*"

# Delays of exactly 400 + 2000 / S for rising and 300 + 3000 / S for
# falling at every level
proc ramp_for {slope} {
    set ramp [dict create]
    foreach level {1 2 3 4 5 6 7} {
        dict set ramp tap $level [expr {0.3 + 0.15 * $level}]
        dict set ramp delay $level 1 [expr {400.0 + 2000.0 / $slope}]
        dict set ramp delay $level 0 [expr {300.0 + 3000.0 / $slope}]
        dict set ramp evt $level 1 10.0
        dict set ramp evt $level 0 12.0
        dict set ramp evt_width $level 1 40.0
        dict set ramp evt_width $level 0 38.0
    }
    return $ramp
}
set ramps [dict create 5 [ramp_for 5] 25 [ramp_for 25] 50 [ramp_for 50]]
lassign [params::fit $ramps] law residual
lassign [dict get $law 4 1] d0_rise k_rise
lassign [dict get $law 4 0] d0_fall k_fall
result fit_rising [expr {[near $d0_rise 400 1e-6] && [near $k_rise 2000 1e-6]}] "$d0_rise $k_rise"
result fit_falling [expr {[near $d0_fall 300 1e-6] && [near $k_fall 3000 1e-6]}] "$d0_fall $k_fall"
result fit_residual [near $residual 0 1e-6] "residual $residual"
expect_error fit_one_slope {params::fit [dict create 25 [ramp_for 25]]} "*two slopes*"
expect_error fit_one_fitted {params::fit $ramps 30} "*two slopes*"

# Fitted from 25 mV/us up, a ramp at 5 mV/us 30 ns off the law shows as
# the residual and moves nothing
set bent [dict create 5 [dict map {key value} [ramp_for 5] {
    if {$key eq "delay"} { dict set value 4 1 [expr {[dict get $value 4 1] + 30.0}] }
    set value
}] 25 [ramp_for 25] 50 [ramp_for 50]]
lassign [params::fit $bent 25] law residual
lassign [dict get $law 4 1] d0_bent k_bent
result fit_from_law [expr {[near $d0_bent 400 1e-6] && [near $k_bent 2000 1e-6]}] "$d0_bent $k_bent"
result fit_from_residual [near $residual 30 1e-6] "residual $residual"
expect_error fit_negative {params::fit [dict create -5 [ramp_for 5] 25 [ramp_for 25]]} "*not positive*"

# ----------------------------------------------------------------------------
# Ramp points
# ----------------------------------------------------------------------------

# Within 10 mV of each level the input moves at a 5 mV/us ramp's slope:
# the slow leg of level 1 (0.44 V to 0.46 V) lasts 4 us
set points [params::ramp_points 5 0.3 1.5]
set legs {}
foreach {t v} $points { lappend legs [list $t $v] }
set slow ""
for {set index 1} {$index < [llength $legs]} {incr index} {
    lassign [lindex $legs $index-1] t0 v0
    lassign [lindex $legs $index] t1 v1
    if {[near $v0 0.44 1e-9] && [near $v1 0.46 1e-9]} { set slow [expr {$t1 - $t0}] }
}
result ramp_slow_leg [expr {$slow ne "" && [near $slow 4e-6 1e-12]}] "slow leg $slow s"

# At 25 mV/us the lead is 20 mV: level 7 falls from 1.37 V to 1.33 V in
# 1.6 us
set points25 [params::ramp_points 25 0.3 1.5]
set slow25 ""
foreach {t0 v0} [lrange $points25 0 end-2] {t1 v1} [lrange $points25 2 end] {
    if {[near $v0 1.37 1e-9] && [near $v1 1.33 1e-9]} { set slow25 [expr {$t1 - $t0}] }
}
result ramp_lead_25 [expr {$slow25 ne "" && [near $slow25 1.6e-6 1e-12]}] "slow leg $slow25 s"
set ordered 1
for {set index 1} {$index < [llength $legs]} {incr index} {
    if {[lindex $legs $index 0] <= [lindex $legs $index-1 0]} { set ordered 0 }
}
result ramp_ordered $ordered "times not increasing"

# ----------------------------------------------------------------------------
# Ring reader on a made-up run
# ----------------------------------------------------------------------------

# ring_clk with a 125 ns period whose first rise comes 7 ns after en and
# whose later rises sit on a line whose second edge is at 130 ns; q nodes
# switching at the phase starts i / 14 + 0.01 of the period, in the order
# that the decoder reads. Edges take 1 ns, sampled every 0.5 ns.
proc made_up_run {period first second invert} {
    set en_at 2750.5e-9
    set rises [list [expr {$en_at + $first}]]
    for {set n 1} {[lindex $rises end] < $en_at + 15e-6} {incr n} {
        lappend rises [expr {$en_at + $second + ($n - 1) * $period}]
    }
    set node_edges [dict create]
    foreach node {1 2 3 4 5 6 7} { dict set node_edges $node {} }
    foreach rise [lrange $rises 1 end] {
        for {set phase 0} {$phase < 14} {incr phase} {
            set node [expr {$phase < 7 ? $phase + 1 : $phase - 6}]
            dict lappend node_edges $node [expr {$rise + ($phase / 14.0 + 0.01) * $period}]
        }
    }
    set data [dict create time {} en {} ring_clk {} q1 {} q2 {} q3 {} q4 {} q5 {} q6 {} q7 {}]
    set edge 1e-9
    set stop [lindex $rises end]
    set index [dict create]
    foreach node {1 2 3 4 5 6 7} { dict set index $node 0 }
    set rise_index 0
    for {set t 0.0} {$t < $stop} {set t [expr {$t + 0.5e-9}]} {
        dict lappend data time $t
        dict lappend data en [expr {$t < $en_at ? 0.0 : 1.8}]

        # ring_clk high for the first half of each period after a rise
        while {$rise_index + 1 < [llength $rises] && [lindex $rises [expr {$rise_index + 1}]] <= $t} {
            incr rise_index
        }
        set since [expr {$t - [lindex $rises $rise_index]}]
        if {$t < [lindex $rises 0]} {
            set clock 0.0
        } else {
            set clock [expr {$since < $period / 2 ? min(1.0, $since / $edge) : max(0.0, 1.0 - ($since - $period / 2) / $edge)}]
        }
        if {$invert} { set clock [expr {1.0 - $clock}] }
        dict lappend data ring_clk [expr {1.8 * $clock}]

        # each node toggles at its edges from its stopped level
        foreach node {1 2 3 4 5 6 7} {
            set edges [dict get $node_edges $node]
            set count [dict get $index $node]
            while {$count < [llength $edges] && [lindex $edges $count] <= $t} { incr count }
            dict set index $node $count
            set level [expr {$node % 2}]
            if {$count > 0} {
                set fraction [expr {min(1.0, ($t - [lindex $edges $count-1]) / $edge)}]
                set old [expr {($level + $count - 1) % 2}]
                set new [expr {($level + $count) % 2}]
                set value [expr {$old + ($new - $old) * $fraction}]
            } else {
                set value $level
            }
            dict lappend data q$node [expr {1.8 * $value}]
        }
    }
    return $data
}

set data [made_up_run 125e-9 7e-9 130e-9 0]
set ring [params::ring_read $data 1.8 2750.5e-9]
result ring_frequency [near [dict get $ring freq_mhz] 8.0 1e-4] "freq [dict get $ring freq_mhz] MHz"
result ring_first [near [dict get $ring first_ns] 7.5 0.05] "first [dict get $ring first_ns] ns"
result ring_second [near [dict get $ring second_ns] 130.5 0.05] "second [dict get $ring second_ns] ns"
set worst 0.0
set index 0
foreach start [dict get $ring starts] {
    set worst [expr {max($worst, abs($start - ($index / 14.0 + 0.01)))}]
    incr index
}
result ring_phases [expr {$index == 14 && $worst < 0.002}] "worst phase start error $worst"

# An inverted ring_clk puts every phase half a period away, which the
# reader must not hide
set inverted [params::ring_read [made_up_run 125e-9 7e-9 130e-9 1] 1.8 2750.5e-9]
result ring_inverted_differs [expr {abs([lindex [dict get $inverted starts] 3] - (3 / 14.0 + 0.01)) > 0.1}] \
    "starts [dict get $inverted starts]"

# The clk_ref edge before the logic's ring start: rises at 250.5 ns and
# every 500 ns after, the start logged 0.3 ns after the sixth
set clock_times {}
set clock_values {}
for {set t 0.0} {$t < 4e-6} {set t [expr {$t + 0.25e-9}]} {
    set since [expr {fmod($t - 250e-9 + 1e-6, 500e-9)}]
    lappend clock_times $t
    lappend clock_values [expr {$t < 250e-9 ? 0.0 : ($since < 1e-9 ? 1.8 * $since / 1e-9 : ($since < 250e-9 ? 1.8 : 0.0))}]
}
set clock_data [dict create time $clock_times clk_ref $clock_values]
result start_edge [near [params::start_edge $clock_data 1.8 2750.8] 2750.5e-9 1e-12] \
    "edge [params::start_edge $clock_data 1.8 2750.8]"
expect_error start_edge_far {params::start_edge $clock_data 1.8 2900.0} "*no clk_ref edge just before*"

# Code bits at the end of a run: 13 is d0, d2 and d3 high; a bit halfway
# fails, and so does a missing one
set bits [dict create d0 {0 1.79} d1 {0 0.01} d2 {0 1.8} d3 {0 1.78} d4 {0 0.0}]
result applied_code [expr {[params::applied_code $bits 1.8] == 13}] "[params::applied_code $bits 1.8]"
set bits [dict create d0 {0 0.0} d1 {0 1.8} d2 {0 0.0} d3 {0 0.0} d4 {0 1.8}]
result applied_code_other [expr {[params::applied_code $bits 1.8] == 18}] "[params::applied_code $bits 1.8]"
expect_error applied_code_half {params::applied_code [dict replace $bits d2 {0 0.9}] 1.8} "*d2 ends at 0.900 V*"
expect_error applied_code_missing {params::applied_code [dict remove $bits d4] 1.8} "*saved no d4*"

set short [dict map {key values} $data {lrange $values 0 25000}]
expect_error ring_too_short {params::ring_read $short 1.8 2750.5e-9} "*ring edges after settle*"
set flat [dict replace $data q3 [lrepeat [llength [dict get $data time]] 0.0]]
expect_error ring_missing_node {params::ring_read $flat 1.8 2750.5e-9} "*q3 made no*"

# ----------------------------------------------------------------------------
# Event reader
# ----------------------------------------------------------------------------

proc ramp_log {hit_offset} {
    set lines {}
    foreach level {1 2 3 4 5 6 7} {
        lappend lines "tap_$level = [expr {0.3 + 0.15 * $level}]"
        foreach name {up down} base {10e-6 60e-6} {
            set cross [expr {$base + $level * 1e-6}]
            lappend lines "cross_${name}_$level = $cross"
            lappend lines "hit_${name}_$level = [expr {$cross + $hit_offset}]"
            lappend lines "evt_${name}_$level = [expr {$cross + $hit_offset + 10e-9}]"
            lappend lines "evt_end_${name}_$level = [expr {$cross + $hit_offset + 50e-9}]"
        }
    }
    return [join $lines \n]
}
set ramp [params::event_read [ramp_log 450e-9]]
result event_delay [near [dict get $ramp delay 5 0] 450 1e-6] "delay [dict get $ramp delay 5 0]"
result event_evt [near [dict get $ramp evt 2 1] 10 1e-6] "evt [dict get $ramp evt 2 1]"
result event_width [near [dict get $ramp evt_width 7 1] 40 1e-6] "width [dict get $ramp evt_width 7 1]"
result event_tap [near [dict get $ramp tap 3] 0.75 1e-9] "tap [dict get $ramp tap 3]"
expect_error event_order {params::event_read [ramp_log -450e-9]} "*out of order*"
expect_error event_missing {params::event_read [regsub -line {^hit_up_4 = .*$} [ramp_log 450e-9] ""]} \
    "*hit_up_4 did not run*"
expect_error event_garbled {params::event_read [regsub -line {^tap_2 = .*$} [ramp_log 450e-9] "tap_2 = nan"]} \
    "*tap_2 did not run*"

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

set rings [dict create 12 $ring 13 $ring]
set text [params::text tt $rings $ramps 13]
set counts [dict create]
foreach line [split $text \n] {
    if {$line eq "" || [string index $line 0] eq "#"} continue
    dict incr counts [lindex $line 0]
}
result text_counts [expr {[dict get $counts tap] == 7 && [dict get $counts delay] == 14
    && [dict get $counts hysteresis] == 7 && [dict get $counts phase] == 14
    && [dict get $counts freq] == 2 && [dict get $counts start] == 2 && [dict get $counts evt] == 1}] $counts
result text_first_line [string match "wetick_model_params 1\n*" $text] [string range $text 0 30]
result text_delay [expr {[regexp -line {^delay 4 1 (\S+) (\S+)$} $text - d0 k] && [near $d0 400 0.001]
    && [near $k 2000 0.01]}] "delay line of level 4"
result text_evt [regexp -line {^evt 11\.00 39\.00$} $text] "evt line"
expect_error text_no_phase_code {params::text tt $rings $ramps 20} "*no ring run at code 20*"
expect_error text_no_ring {params::text tt {} $ramps 13} "*no ring run*"

# ----------------------------------------------------------------------------
# Stamp comparison
# ----------------------------------------------------------------------------

# Record word of a crossing at a stamp
proc word {stamp level dir} {
    set coarse [expr {$stamp / 56}]
    set pre [expr {($stamp % 56) / 14}]
    set phase [expr {$stamp % 14}]
    format %06x [expr {($coarse << 10) | ($pre << 8) | ($phase << 4) | ($level << 1) | $dir}]
}
set transistor [list [list 1 [word 1000 1 1]] [list 2 [word 2000 2 1]] [list 3 [word 3000 2 0]]]

# The model 3 stamps late on the first and 5 early on the last: 5 x 14 ns
set model [list [list 1 [word 1003 1 1]] [list 2 [word 2000 2 1]] [list 3 [word 2995 2 0]]]
set compared [agreement::compare $transistor $model 196.0]
result compare_worst [near [dict get $compared worst_ns] 70.0 1e-9] "worst [dict get $compared worst_ns]"
result compare_sign [near [dict get $compared signed_ns] -70.0 1e-9] "signed [dict get $compared signed_ns]"
result compare_matched [expr {[dict get $compared matched] == 3 && [dict get $compared unmatched] == 0}] \
    "matched [dict get $compared matched]"

# The larger error first this time
set model [list [list 1 [word 1005 1 1]] [list 2 [word 2000 2 1]] [list 3 [word 2997 2 0]]]
set compared [agreement::compare $transistor $model 196.0]
result compare_worst_first [near [dict get $compared worst_ns] 70.0 1e-9] "worst [dict get $compared worst_ns]"

# A wrap record is no crossing; a missing one leaves an unmatched record
set model [list [list 0 000000] [list 1 [word 1000 1 1]] [list 3 [word 3000 2 0]]]
set compared [agreement::compare $transistor $model 196.0]
result compare_missing [expr {[dict get $compared matched] == 2 && [dict get $compared unmatched] == 1}] \
    "matched [dict get $compared matched], unmatched [dict get $compared unmatched]"
expect_error compare_garbled {agreement::compare $transistor [list [list 1 12x45z]] 196.0} "*six hex digits*"
expect_error compare_period {agreement::compare $transistor $transistor 0} "*positive*"
expect_error compare_empty {agreement::compare {} $transistor 196.0} "*no crossing record*"

# ----------------------------------------------------------------------------
# Model bench figures
# ----------------------------------------------------------------------------

# Taps 3 mV high at level 2 and 1 mV low at level 6, then the other way
# round: the worst is 3 mV in both orders
set taps [dict create 1 0.45 2 0.603 3 0.75 4 0.9 5 1.05 6 1.199 7 1.35]
result taps_worst [near [model_bench::tap_error_mv $taps 0.3 1.5] 3.0 1e-9] "taps"
set taps [dict create 1 0.45 2 0.601 3 0.75 4 0.9 5 1.05 6 1.197 7 1.35]
result taps_worst_later [near [model_bench::tap_error_mv $taps 0.3 1.5] 3.0 1e-9] "taps"
expect_error taps_short {model_bench::tap_error_mv [dict create 1 0.45] 0.3 1.5} "*not 7*"

set table "freq 0 5.0\nfreq 8 6.0\nfreq 16 8.0\n"
result table_measured [near [model_bench::table_mhz $table 8] 6.0 1e-12] "code 8"
result table_between [near [model_bench::table_mhz $table 12] 7.0 1e-12] "code 12"
expect_error table_outside {model_bench::table_mhz $table 20} "*outside the table*"
expect_error table_empty {model_bench::table_mhz "" 3} "*no freq lines*"

# Offsets: the same draw every time, the sigma of each type, within
# three sigma
set first [model_bench::offsets 20261221 4.39 3.18]
set again [model_bench::offsets 20261221 4.39 3.18]
set other [model_bench::offsets 7 4.39 3.18]
result offsets_fixed [expr {$first eq $again && $first ne $other && [dict size $first] == 7}] $first
set scaled [model_bench::offsets 20261221 8.78 3.18]
result offsets_scale [expr {[near [dict get $scaled 2] [expr {2 * [dict get $first 2]}] 0.002]
    && [near [dict get $scaled 5] [dict get $first 5] 1e-9]}] "$scaled against $first"
set inside 1
dict for {level value} $first {
    if {abs($value) > 3 * ($level <= 3 ? 4.39 : 3.18)} { set inside 0 }
}
result offsets_inside $inside $first

finish params
