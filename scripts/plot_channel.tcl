#!/usr/bin/env tclsh
# ============================================================================
# plot_channel.tcl  input and stamped crossings of a channel run
# ============================================================================

# Usage: plot_channel.tcl RUN_FOLDER OUT.png "caption"
# RUN_FOLDER is a channel bench folder holding events.txt.

source [file join [file dirname [info script]] .. benches events.tcl]

lassign $argv folder output caption
if {$output eq ""} {
    puts stderr "usage: plot_channel.tcl RUN_FOLDER OUT.png \[caption\]"
    exit 2
}
set data [events::read [file join $folder events.txt]]

# Stamped crossings, placed at their level
set points [file join $folder plot_events.dat]
set handle [open $points w]
foreach record [dict get $data records] {
    set volts [expr {0.3 + 0.15 * [dict get $record level]}]
    puts $handle [format "%.4f %.3f %d" [expr {[events::time_of $data $record] / 1000.0}] $volts \
        [dict get $record dir]]
}
close $handle

# Input: the bench's sine from its minimum at 5 us
set script [file join $folder plot.gnuplot]
set handle [open $script w]
puts $handle [string map [list @OUT@ $output @POINTS@ $points @CAPTION@ $caption] {
set terminal pngcairo size 720,360 font ",9"
set output "@OUT@"
set title "@CAPTION@"
set xlabel "time (us)"
set ylabel "input (V)"
set xrange [0:110]
set yrange [0.2:1.6]
set key bottom center horizontal
set grid ytics
set ytics 0.3,0.15,1.5
vin(t) = t < 5 ? 0.3 : 0.9 - 0.6 * cos(2 * pi * 0.01 * (t - 5))
plot vin(x) with lines lw 1.5 title "vin", \
     "@POINTS@" using 1:($3 == 1 ? $2 : 1/0) with points pt 9 ps 1.4 title "rising record", \
     "@POINTS@" using 1:($3 == 0 ? $2 : 1/0) with points pt 11 ps 1.4 title "falling record"
}]
close $handle
exec gnuplot $script
puts "wrote $output"
