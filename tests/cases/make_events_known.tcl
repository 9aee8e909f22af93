#!/usr/bin/env tclsh
# ============================================================================
# make_events_known.tcl  writes events_known.txt, a known event list
# ============================================================================

set period 125.0
set first  10000.0
set pi     [expr {acos(-1)}]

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

set out [open [file join [file dirname [info script]] events_known.txt] w]
puts $out "# Written by make_events_known.tcl. One period of the 10 kHz, 1.2 Vpp sine"
puts $out "# from its minimum at 5000 ns; each record is stamped 600 ns after its"
puts $out "# crossing (ring period 125 ns, first ring_clk edge at 10000 ns, stamp 14)."
puts $out "period_ns $period"
puts $out "first_edge_ns $first"
foreach crossing $crossings {
    lassign $crossing level dir time
    puts $out [format "crossing %d %d %.1f" $level $dir $time]
}

# Records
foreach crossing $crossings {
    lassign $crossing level dir time
    set stamp [expr {14 + int(floor(14.0 * ($time + 600.0 - $first) / $period))}]
    set word [expr {(($stamp / 56) << 10) | ((($stamp % 56) / 14) << 8)
        | (($stamp % 14) << 4) | ($level << 1) | $dir}]
    puts $out [format "record %.1f %06x" [expr {$time + 1000.0}] $word]
}
close $out
