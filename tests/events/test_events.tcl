#!/usr/bin/env tclsh
# ============================================================================
# test_events.tcl  event decoder and crossing count tests
# ============================================================================

source [file join [file dirname [info script]] harness.tcl]
source [file join $root benches events.tcl]

set known_path [file join $root tests cases events_known.txt]
set handle [open $known_path]
set known [split [read $handle] \n]
close $handle

set scratch [file join $root build tests events]
file mkdir $scratch
# Variant of the known list, written to the scratch folder
proc variant {name lines} {
    global scratch
    set path [file join $scratch $name.txt]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc record_indices {lines} {
    set indices {}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        if {[string match "record *" [lindex $lines $index]]} { lappend indices $index }
    }
    return $indices
}

proc counts {path} {
    set result [events::check [events::read $path]]
    return [list [dict get $result correct] [dict get $result wrong] [dict get $result worst_delay_ns]]
}

proc expect_counts {name path correct wrong} {
    if {[catch {counts $path} got]} {
        result $name 0 "error: $got"
        return
    }
    lassign $got have_correct have_wrong
    result $name [expr {$have_correct == $correct && $have_wrong == $wrong}] \
        "correct $have_correct wrong $have_wrong, expected $correct and $wrong"
}

proc expect_read_error {name path pattern} {
    expect_error $name {events::check [events::read $path]} $pattern
}

set records [record_indices $known]

# Known list
expect_counts known $known_path 14 0
lassign [counts $known_path] - - worst
result known_delay [expr {$worst > 590 && $worst < 600}] "worst delay $worst ns, expected 592 to 598"

# Field decode
set fields [events::decode 00a5b9]
result decode_fields [expr {[dict get $fields stamp] == 2321 && [dict get $fields level] == 4
    && [dict get $fields dir] == 1 && [dict get $fields phase] == 11}] "decoded $fields"

# Swapped direction on one record
set index [lindex $records 4]
set line [lindex $known $index]
scan [lindex $line 2] %x word
set lines [lreplace $known $index $index [format "record %s %06x" [lindex $line 1] [expr {$word ^ 1}]]]
expect_counts swapped_direction [variant swapped_direction $lines] 13 2

# Missing crossing
set index [lindex $records 3]
expect_counts missing_crossing [variant missing_crossing [lreplace $known $index $index]] 13 1

# Two records out of order
set first [lindex $records 9]
set second [lindex $records 10]
set lines [lreplace $known $first $second [lindex $known $second] [lindex $known $first]]
set path [variant out_of_order $lines]
lassign [counts $path] have_correct have_wrong
result out_of_order [expr {$have_correct < 14 && $have_wrong > 0}] "correct $have_correct wrong $have_wrong"

# Extra record
set index [lindex $records 6]
set lines [linsert $known $index [lindex $known [lindex $records 2]]]
expect_counts extra_record [variant extra_record $lines] 14 1

# Period off by a factor of 2 moves every stamp out of its window
set lines [lmap line $known {
    expr {[string match "period_ns *" $line] ? "period_ns 250.0" : $line}
}]
set path [variant double_period $lines]
lassign [counts $path] have_correct
result double_period [expr {$have_correct == 0}] "correct $have_correct"

# Stamp earlier than its crossing
set lines [lmap line $known {
    expr {[string match "first_edge_ns *" $line] ? "first_edge_ns 8000.0" : $line}
}]
set path [variant early_stamps $lines]
lassign [counts $path] have_correct
result early_stamps [expr {$have_correct == 0}] "correct $have_correct"

# ----------------------------------------------------------------------------
# Stamps against the median delay of their comparator type and direction
# ----------------------------------------------------------------------------

set tt_path [file join $root tests cases events_tt.txt]
set handle [open $tt_path]
set tt [split [::read $handle] \n]
close $handle
set tt_records [record_indices $tt]

expect_counts tt_known $tt_path 14 0
set result [events::check [events::read $tt_path]]
set medians [dict get $result medians]
result tt_medians [expr {[dict get $medians p1] > 470 && [dict get $medians p1] <= 480
    && [dict get $medians p0] > 495 && [dict get $medians p0] <= 505
    && [dict get $medians n1] > 605 && [dict get $medians n1] <= 615
    && [dict get $medians n0] > 630 && [dict get $medians n0] <= 640}] "medians $medians"
result tt_deviation [expr {[dict get $result worst_deviation_ns] < 10}] \
    "worst deviation [dict get $result worst_deviation_ns] ns"

# One record moved by stamps (14 stamps are a ring period, 56 a prescaler turn)
proc slipped {lines index stamps} {
    set line [lindex $lines $index]
    set fields [events::decode [lindex $line 2]]
    set stamp [expr {[dict get $fields stamp] + $stamps}]
    set word [expr {(($stamp / 56) << 10) | ((($stamp % 56) / 14) << 8) | (($stamp % 14) << 4)
        | ([dict get $fields level] << 1) | [dict get $fields dir]}]
    return [lreplace $lines $index $index [format "record %s %06x" [lindex $line 1] $word]]
}

# 126 ns late on a comp_p record (a group of three)
expect_counts slip_period [variant slip_period [slipped $tt [lindex $tt_records 1] 14]] 13 1
# 503 ns late on a comp_n record (a group of four)
expect_counts slip_prescaler [variant slip_prescaler [slipped $tt [lindex $tt_records 9] 56]] 13 1
# 126 ns early on a comp_n record
expect_counts slip_early [variant slip_early [slipped $tt [lindex $tt_records 4] -14]] 13 1
# 126 ns early on a falling comp_p record
expect_counts slip_early_p [variant slip_early_p [slipped $tt [lindex $tt_records 12] -14]] 13 1

# Median, odd and even counts, both orders
result median_odd [expr {[events::median {3 1 2}] == 2 && [events::median {2 3 1}] == 2}] \
    "[events::median {3 1 2}] and [events::median {2 3 1}]"
result median_even [expr {[events::median {4 1 3 2}] == 2.5 && [events::median {1 4 2 3}] == 2.5}] \
    "[events::median {4 1 3 2}] and [events::median {1 4 2 3}]"
expect_error median_empty {events::median {}} "*no values*"

# ----------------------------------------------------------------------------
# Re-crossings of the input and a tap
# ----------------------------------------------------------------------------

# 60 ps ripple after the rising crossing of level 7: the reference stays
set index [lsearch $tt "crossing 7 1 *"]
set lines [linsert $tt [expr {$index + 1}] "crossing 7 0 43497.36" "crossing 7 1 43497.42"]
expect_counts ripple_rising [variant ripple_rising $lines] 14 0
set references [events::references [dict get [events::read [variant ripple_rising $lines]] crossings]]
set level7 [lsearch -all -inline -index 0 $references 7]
result ripple_reference [expr {$level7 eq {{7 1 43497.3} {7 0 66502.7}}}] "level 7 references $level7"

# The same ripple written before the crossing it follows
set lines [linsert $tt 6 "crossing 7 1 43497.42" "crossing 7 0 43497.36"]
expect_counts ripple_order [variant ripple_order $lines] 14 0

# Ripple after a falling crossing, and a lone short excursion
set index [lsearch $tt "crossing 1 0 *"]
set lines [linsert $tt [expr {$index + 1}] "crossing 1 1 93497.35" "crossing 1 0 93497.9"]
expect_counts ripple_falling [variant ripple_falling $lines] 14 0
set lines [linsert $tt 6 "crossing 4 0 52000.0" "crossing 4 1 52000.8"]
expect_counts ripple_excursion [variant ripple_excursion $lines] 14 0

# A 10 ns re-crossing is kept, so the falling record is missing its match
set index [lsearch $tt "crossing 7 1 *"]
set lines [linsert $tt [expr {$index + 1}] "crossing 7 0 43510.0" "crossing 7 1 43520.0"]
set path [variant ripple_long $lines]
lassign [counts $path] have_correct have_wrong
result ripple_long [expr {$have_wrong > 0}] "correct $have_correct wrong $have_wrong"

# ----------------------------------------------------------------------------
# Crossing measures in ngspice
# ----------------------------------------------------------------------------

# A sine from its minimum against a 1.35 V tap that jumps to 1.45 V for
# 1 ns at 39 us: one extra fall and rise there, the others at the sine's
set deck [file join $scratch crossings.sp]
set handle [open $deck w]
puts $handle "* crossing measures
vsine vin 0 sin(0.9 0.6 10k 0 0 -90)
vtap tap 0 pwl(0 1.35 39u 1.35 39.0001u 1.45 39.0011u 1.45 39.0012u 1.35)
rsine vin 0 1k
rtap tap 0 1k
.control
set num_threads=1
tran 10n 100u
[events::crossing_measures vin {7 tap}].endc
.end"
close $handle
catch {exec ngspice -b $deck 2>@1} log
if {[catch {events::crossings_read $log 7} lines]} {
    result crossings_ngspice 0 $lines
} else {
    set times [lmap line $lines {lindex $line 3}]
    set dirs [lmap line $lines {lindex $line 2}]
    result crossings_ngspice [expr {$dirs eq {1 1 0 0} && abs([lindex $times 0] - 38497.3) < 1
        && abs([lindex $times 1] - 39001.2) < 1 && abs([lindex $times 2] - 39000.0) < 1
        && abs([lindex $times 3] - 61502.7) < 1}] "lines $lines"
    set references [events::references [lmap line $lines {lrange $line 1 end}]]
    result crossings_ripple_dropped [expr {[llength $references] == 2
        && abs([lindex $references 0 2] - 38497.3) < 1}] "references $references"
}

# Reader: missing count, missing measure, too many crossings
set text "crossings_up_3 = 1\ncrossings_down_3 = 1\ncross_up_3_1 = 2.1e-05\ncross_down_3_1 = 8.4e-05\n"
result crossings_known [expr {[events::crossings_read $text 3] eq
    {{crossing 3 1 21000.000} {crossing 3 0 84000.000}}}] "read [events::crossings_read $text 3]"
expect_error crossings_no_count {events::crossings_read $text 4} "*did not run*"
expect_error crossings_no_measure {events::crossings_read [string map {cross_down_3_1 other} $text] 3} \
    "*cross_down_3_1 did not run*"
expect_error crossings_too_many {events::crossings_read [string map {"down_3 = 1" "down_3 = 7"} $text] 3} \
    "*more than*"

# Garbled and missing input
set index [lindex $records 2]
set lines [lreplace $known $index $index "record 12345.0 00zz87"]
expect_read_error garbled_word [variant garbled_word $lines] "*six hex digits*"
set lines [lreplace $known $index $index "record 12345.0"]
expect_read_error cut_record [variant cut_record $lines] "*bad record*"
set lines [lsearch -all -inline -not $known "period_ns *"]
expect_read_error no_period [variant no_period $lines] "*no period_ns*"
set lines [lsearch -all -inline -not $known "crossing *"]
expect_read_error no_crossings [variant no_crossings $lines] "*no crossing*"
expect_read_error missing_file [file join $scratch absent.txt] "*no such file*"

finish events
