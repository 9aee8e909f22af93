#!/usr/bin/env tclsh
# ============================================================================
# events.tcl  event records decoded and checked against the input
# ============================================================================

namespace eval events {
    # Window after a true crossing in which its event must be stamped
    variable window_ns   2000.0

    # A stamp further than this from the median delay of its comparator type
    # and direction is wrong: one ring period (126 ns at tt) is caught.
    variable spread_ns   100.0

    # Re-crossings of the input and a tap shorter than this are solver
    # ripple. The input moves at least 24.9 mV/us at a tap, so 5 ns is
    # 0.12 mV, far inside the comparator's 1 mV hysteresis.
    variable glitch_ns   5.0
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
# Crossings of the input and its taps in a transistor run
# ----------------------------------------------------------------------------

namespace eval events {
    # Crossings read a tap and direction; ripple can add a few
    variable crossing_limit 6
}

# .control lines that count every crossing of vin with each tap and
# measure each one. A measure runs only where a crossing exists, because a
# failed measure stops the bench.
proc events::crossing_measures {input taps} {
    variable crossing_limit
    set text ""
    foreach {level tap} $taps {
        append text [format {let above = v(%s) gt v(%s)
let points = length(above)
let flips = above[1,points-1] - above[0,points-2]
let ups = nint(mean(flips gt 0) * (points - 1))
let downs = nint(mean(flips lt 0) * (points - 1))
echo "crossings_up_%d = $&ups"
echo "crossings_down_%d = $&downs"
} $input $tap $level $level]
        foreach {name edge count} {up rise ups down fall downs} {
            for {set index 1} {$index <= $crossing_limit} {incr index} {
                append text [format "if %s >= %d\n  meas tran cross_%s_%d_%d when v(%s)=v(%s) %s=%d\nend\n" \
                    $count $index $name $level $index $input $tap $edge $index]
            }
        }
    }
    return $text
}

# Crossing lines (level, dir, time in ns) from the log of those measures
proc events::crossings_read {text levels} {
    variable crossing_limit
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set lines {}
    foreach level $levels {
        foreach {name dir} {up 1 down 0} {
            if {![regexp -line "^crossings_${name}_$level\\s+=\\s+(\\S+)" $text - count]
                    || ![string is integer -strict $count] || $count < 0} {
                error "crossing count $name of level $level did not run"
            }
            if {$count > $crossing_limit} {
                error "level $level has $count crossings $name, more than $crossing_limit measured"
            }
            for {set index 1} {$index <= $count} {incr index} {
                set key cross_${name}_${level}_$index
                if {![regexp -line "^$key\\s+=\\s+(\\S+)" $text - value] || ![regexp $number $value]} {
                    error "measure $key did not run"
                }
                lappend lines [format "crossing %d %d %.3f" $level $dir [expr {$value * 1e9}]]
            }
        }
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Checking
# ----------------------------------------------------------------------------

# Median of a list of numbers
proc events::median {values} {
    if {[llength $values] == 0} {
        error "median of no values"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Comparator type of a level: pfet_01v8 pair below 0.9 V, lvt nfet above
proc events::type_of {level} {
    expr {$level <= 3 ? "p" : "n"}
}

# Reference crossings from every crossing of the input and its taps. A
# crossing that the input undoes within glitch_ns is dropped with its
# return, so a short ripple neither adds a crossing nor moves one.
proc events::references {crossings} {
    variable glitch_ns
    set result {}
    foreach level [lsort -integer -unique [lmap crossing $crossings {lindex $crossing 0}]] {
        set list [lsort -real -index 2 [lsearch -all -inline -index 0 $crossings $level]]
        set kept {}
        set count [llength $list]
        for {set index 0} {$index < $count} {incr index} {
            lassign [lindex $list $index] - dir time
            if {[llength $kept] > 0} {
                lassign [lindex $kept end] - last_dir last_time
                if {$dir != $last_dir && $time - $last_time < $glitch_ns} {
                    lassign [lindex $list $index+1] - next_dir next_time
                    if {$index + 1 < $count && $next_dir == $last_dir
                            && $next_time - $time < $glitch_ns} {
                        # Return to the kept side: the kept crossing stands
                        incr index
                    } else {
                        # Short excursion: neither crossing stands
                        set kept [lrange $kept 0 end-1]
                    }
                    continue
                }
            }
            lappend kept [lindex $list $index]
        }
        lappend result {*}$kept
    }
    return [lsort -real -index 2 $result]
}

# Each record's time from its stamp: stamp 14 is the first ring_clk edge
proc events::time_of {data record} {
    set period [dict get $data period_ns]
    return [expr {[dict get $data first_edge_ns]
        + ([dict get $record stamp] - 14) * $period / 14.0}]
}

# Reference crossings in time order against records in order. A record
# matches a crossing when it is the next unused record with its level and
# direction. The match is correct when its stamp is later than the last one
# taken, its delay lies inside the window, and the delay is within
# spread_ns of the median delay of its comparator type and direction.
# Every crossing without a record and every record left over or skipped is
# wrong.
proc events::check {data} {
    variable window_ns
    variable spread_ns
    set records [dict get $data records]
    set next 0
    set matches {}
    set report {}
    set wrong 0

    # Matching
    foreach crossing [events::references [dict get $data crossings]] {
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
            lappend matches [list missing $level $dir $time]
            continue
        }
        for {set index $next} {$index < $found} {incr index} {
            lappend matches [list extra [lindex $records $index]]
        }
        set next [expr {$found + 1}]
        set record [lindex $records $found]
        lappend matches [list match $record [expr {[events::time_of $data $record] - $time}]]
    }
    for {set index $next} {$index < [llength $records]} {incr index} {
        lappend matches [list extra [lindex $records $index]]
    }

    # Median delay of each comparator type and direction
    set groups [dict create]
    foreach match $matches {
        if {[lindex $match 0] eq "match"} {
            set record [lindex $match 1]
            dict lappend groups [events::type_of [dict get $record level]][dict get $record dir] \
                [lindex $match 2]
        }
    }
    set medians [dict map {key delays} $groups {events::median $delays}]

    # Judging
    set correct 0
    set worst_ns 0.0
    set deviation_ns 0.0
    set last_stamp -1
    foreach match $matches {
        switch -- [lindex $match 0] {
            missing {
                lassign $match - level dir time
                incr wrong
                lappend report [format "missing  level %d dir %d at %.1f ns" $level $dir $time]
            }
            extra {
                incr wrong
                lappend report [events::line extra $data [lindex $match 1] ""]
            }
            match {
                lassign $match - record delay
                set median [dict get $medians \
                    [events::type_of [dict get $record level]][dict get $record dir]]
                set deviation [expr {$delay - $median}]
                set note [format "delay %.1f ns, %+.1f ns from median" $delay $deviation]
                if {[dict get $record stamp] <= $last_stamp || $delay < 0 || $delay > $window_ns
                        || abs($deviation) > $spread_ns} {
                    incr wrong
                    lappend report [events::line wrong $data $record $note]
                } else {
                    incr correct
                    if {abs($delay) > $worst_ns} { set worst_ns [expr {abs($delay)}] }
                    if {abs($deviation) > $deviation_ns} { set deviation_ns [expr {abs($deviation)}] }
                    lappend report [events::line correct $data $record $note]
                }
                set last_stamp [dict get $record stamp]
            }
        }
    }
    return [dict create correct $correct wrong $wrong worst_delay_ns $worst_ns \
        worst_deviation_ns $deviation_ns medians $medians report $report]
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
    puts [format "worst_deviation_ns = %.1f" [dict get $result worst_deviation_ns]]
}
