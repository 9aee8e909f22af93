#!/usr/bin/env tclsh
# ============================================================================
# events.tcl  event records decoded and checked against the input
# ============================================================================

namespace eval events {
    # Window after a true crossing in which its event must be stamped
    variable window_ns 2000.0
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# One record word to its fields
proc events::decode {word} {
    if {![regexp {^[0-9a-fA-F]{6}$} $word]} {
        error "record word '$word' is not six hex digits"
    }
    scan $word %x value
    set coarse [expr {($value >> 10) & 0x3fff}]
    set pre    [expr {($value >> 8) & 0x3}]
    set phase  [expr {($value >> 4) & 0xf}]
    set level  [expr {($value >> 1) & 0x7}]
    set dir    [expr {$value & 0x1}]
    if {$phase > 13} {
        error "record word $word has phase $phase"
    }
    return [dict create coarse $coarse pre $pre phase $phase level $level dir $dir \
        stamp [expr {$coarse * 56 + $pre * 14 + $phase}]]
}

# An events file: the ring's period and first edge, the true crossings
# and the records, one a line
proc events::read {path} {
    set handle [open $path]
    set lines [split [::read $handle] \n]
    close $handle

    set result [dict create crossings {} records {}]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            period_ns - first_edge_ns {
                if {[llength $words] != 2 || ![string is double -strict [lindex $words 1]]} {
                    error "$path:$number: bad line '$line'"
                }
                dict set result [lindex $words 0] [lindex $words 1]
            }
            crossing {
                lassign $words - level dir time
                if {[llength $words] != 4 || ![string is integer -strict $level]
                        || $dir ni {0 1} || ![string is double -strict $time]} {
                    error "$path:$number: bad crossing '$line'"
                }
                dict lappend result crossings [list $level $dir $time]
            }
            record {
                lassign $words - arrival word
                if {[llength $words] != 3 || ![string is double -strict $arrival]} {
                    error "$path:$number: bad record '$line'"
                }
                dict lappend result records [dict merge [events::decode $word] \
                    [dict create arrival $arrival word $word]]
            }
            default {
                error "$path:$number: unknown line '$line'"
            }
        }
    }
    foreach key {period_ns first_edge_ns} {
        if {![dict exists $result $key]} {
            error "$path: no $key line"
        }
    }
    if {[dict get $result period_ns] <= 0} {
        error "$path: period_ns must be positive"
    }
    if {[llength [dict get $result crossings]] == 0} {
        error "$path: no crossing lines"
    }
    return $result
}

# ----------------------------------------------------------------------------
# Checking
# ----------------------------------------------------------------------------

# Each record's time from its stamp: stamp 14 is the first ring_clk edge
proc events::time_of {data record} {
    set period [dict get $data period_ns]
    return [expr {[dict get $data first_edge_ns]
        + ([dict get $record stamp] - 14) * $period / 14.0}]
}

# Crossings in order against records in order. A crossing is correct when
# the next unused record has its level and direction, a later stamp than
# the last one taken, and a time inside the window after the crossing.
# Every crossing without such a record and every record left over or
# skipped is wrong.
proc events::check {data} {
    variable window_ns
    set records [dict get $data records]
    set correct 0
    set wrong 0
    set worst_ns 0.0
    set next 0
    set last_stamp -1
    set report {}

    foreach crossing [dict get $data crossings] {
        lassign $crossing level dir time
        set found -1
        for {set index $next} {$index < [llength $records]} {incr index} {
            set record [lindex $records $index]
            if {[dict get $record level] == $level && [dict get $record dir] == $dir} {
                set found $index
                break
            }
        }
        if {$found < 0} {
            incr wrong
            lappend report [format "missing  level %d dir %d at %.1f ns" $level $dir $time]
            continue
        }
        for {set index $next} {$index < $found} {incr index} {
            incr wrong
            lappend report [events::line extra $data [lindex $records $index] ""]
        }
        set next [expr {$found + 1}]
        set record [lindex $records $found]
        set stamped [events::time_of $data $record]
        set delay [expr {$stamped - $time}]
        if {[dict get $record stamp] <= $last_stamp || $delay < 0 || $delay > $window_ns} {
            incr wrong
            lappend report [events::line wrong $data $record [format "delay %.1f ns" $delay]]
        } else {
            incr correct
            if {abs($delay) > $worst_ns} { set worst_ns [expr {abs($delay)}] }
            lappend report [events::line correct $data $record [format "delay %.1f ns" $delay]]
        }
        set last_stamp [dict get $record stamp]
    }
    for {set index $next} {$index < [llength $records]} {incr index} {
        incr wrong
        lappend report [events::line extra $data [lindex $records $index] ""]
    }
    return [dict create correct $correct wrong $wrong worst_delay_ns $worst_ns report $report]
}

proc events::line {kind data record note} {
    format "%-8s level %d dir %d stamp %6d time %10.1f ns %s" $kind \
        [dict get $record level] [dict get $record dir] [dict get $record stamp] \
        [events::time_of $data $record] $note
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: events.tcl EVENTS_FILE"
        exit 2
    }
    if {[catch {events::check [events::read [lindex $argv 0]]} result]} {
        puts stderr "events.tcl: $result"
        exit 1
    }
    foreach line [dict get $result report] { puts $line }
    puts "crossings_correct = [dict get $result correct]"
    puts "crossings_wrong = [dict get $result wrong]"
}
