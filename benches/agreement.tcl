# ============================================================================
# agreement.tcl  model time stamps against the transistor channel's
# ============================================================================

source [file join [file dirname [info script]] events.tcl]

namespace eval agreement {}

# Crossing records of a list of {time word}, in order: wrap records and
# lost-record markers (level 0) carry no crossing
proc agreement::crossings {records} {
    set result {}
    foreach record $records {
        if {[llength $record] != 2} {
            error "record '$record' is not a time and a word"
        }
        set fields [events::decode [lindex $record 1]]
        if {[dict get $fields level] != 0} {
            lappend result $fields
        }
    }
    return $result
}

# Each transistor record matched in order to the next model record with
# its level and direction. Returns the worst stamp difference in ns (at the
# transistor ring's period), the matched count, the records of either list
# left without a partner, and one line a match.
proc agreement::compare {transistor model period_ns} {
    if {![string is double -strict $period_ns] || $period_ns <= 0} {
        error "ring period '$period_ns' is not a positive number"
    }
    set ours [agreement::crossings $transistor]
    set theirs [agreement::crossings $model]
    if {[llength $ours] == 0} {
        error "the transistor run has no crossing record"
    }
    set next 0
    set worst 0.0
    set matched 0
    set unmatched 0
    set lines {}
    foreach record $ours {
        set found -1
        for {set index $next} {$index < [llength $theirs]} {incr index} {
            set candidate [lindex $theirs $index]
            if {[dict get $candidate level] == [dict get $record level]
                    && [dict get $candidate dir] == [dict get $record dir]} {
                set found $index
                break
            }
        }
        if {$found < 0} {
            incr unmatched
            lappend lines [format "unmatched level %d dir %d stamp %d" \
                [dict get $record level] [dict get $record dir] [dict get $record stamp]]
            continue
        }
        incr unmatched [expr {$found - $next}]
        set next [expr {$found + 1}]
        set partner [lindex $theirs $found]
        set error_ns [expr {([dict get $partner stamp] - [dict get $record stamp]) * $period_ns / 14.0}]
        if {abs($error_ns) > abs($worst)} {
            set worst $error_ns
        }
        incr matched
        lappend lines [format "level %d dir %d stamp %d model %d error %+.1f ns" \
            [dict get $record level] [dict get $record dir] [dict get $record stamp] \
            [dict get $partner stamp] $error_ns]
    }
    incr unmatched [expr {[llength $theirs] - $next}]
    return [dict create worst_ns [expr {abs($worst)}] signed_ns $worst matched $matched \
        unmatched $unmatched lines $lines]
}
