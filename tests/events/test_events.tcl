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
