#!/usr/bin/env tclsh
# ============================================================================
# make_events_known.tcl  writes the known event lists of the checker tests
# ============================================================================

set pi [expr {acos(-1)}]

# Crossings of the sine from its minimum at 5000 ns
set crossings {}
foreach level {1 2 3 4 5 6 7} {
    set angle [expr {acos((0.9 - (0.3 + 0.15 * $level)) / 0.6)}]
    lappend crossings [list $level 1 [expr {5000.0 + $angle / (2 * $pi * 1e4) * 1e9}]]
}
foreach level {7 6 5 4 3 2 1} {
    set angle [expr {2 * $pi - acos((0.9 - (0.3 + 0.15 * $level)) / 0.6)}]
    lappend crossings [list $level 0 [expr {5000.0 + $angle / (2 * $pi * 1e4) * 1e9}]]
}

# One list: header, crossings, and records stamped delay(type, dir) after
# their crossings
proc write_list {name header period first delays} {
    global crossings
    set out [open [file join [file dirname [info script]] $name] w]
    puts $out [string trim $header]
    puts $out "period_ns $period"
    puts $out "first_edge_ns $first"
    foreach crossing $crossings {
        lassign $crossing level dir time
        puts $out [format "crossing %d %d %.1f" $level $dir $time]
    }
    foreach crossing $crossings {
        lassign $crossing level dir time
        set delay [dict get $delays [expr {$level <= 3 ? "p" : "n"}]$dir]
        set stamp [expr {14 + int(floor(14.0 * ($time + $delay - $first) / $period))}]
        set word [expr {(($stamp / 56) << 10) | ((($stamp % 56) / 14) << 8)
            | (($stamp % 14) << 4) | ($level << 1) | $dir}]
        puts $out [format "record %.1f %06x" [expr {$time + 1000.0}] $word]
    }
    close $out
}

# Equal delays
write_list events_known.txt {
# Written by make_events_known.tcl. One period of the 10 kHz, 1.2 Vpp sine
# from its minimum at 5000 ns; each record is stamped 600 ns after its
# crossing (ring period 125 ns, first ring_clk edge at 10000 ns, stamp 14).
} 125.0 10000.0 {p1 600.0 p0 600.0 n1 600.0 n0 600.0}

# Delays of each comparator type and direction near the channel's at tt
write_list events_tt.txt {
# Written by make_events_known.tcl. The sine of events_known.txt with the
# ring period of tt (125.8 ns, first edge at 9000 ns) and records stamped
# 480 and 505 ns (comp_p, rising and falling) and 615 and 640 ns (comp_n)
# after their crossings.
} 125.8 9000.0 {p1 480.0 p0 505.0 n1 615.0 n0 640.0}
