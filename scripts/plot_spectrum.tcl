#!/usr/bin/env tclsh
# ============================================================================
# plot_spectrum.tcl  spectrum of the reconstructed output of an event list
# ============================================================================

# Usage: plot_spectrum.tcl OUT.png EVENTS [LABEL]
# EVENTS is an event list, such as the model bench's tone/events.list. The
# reconstruction runs with its defaults (40 kHz output, 5 kHz band).

source [file join [file dirname [info script]] plots.tcl]

namespace eval plot_spectrum {}

proc plot_spectrum::main {arguments} {
    if {[llength $arguments] < 2 || [llength $arguments] > 3
            || [file extension [lindex $arguments 0]] ne ".png"} {
        puts stderr "usage: plot_spectrum.tcl OUT.png EVENTS \[LABEL\]"
        return 2
    }
    lassign $arguments output path label
    set work [plots::work spectrum]

    # Output samples and SNDR as the model bench takes them
    set options [recon::options {}]
    set rate [dict get $options rate]
    set band [dict get $options band]
    set result [recon::measure $path]
    set rows [plots::spectrum [dict get $result values] $rate]
    set data [plots::write [file join $work spectrum.dat] \
        [join [lmap row $rows {format "%.2f %.3f" {*}$row}] \n]\n]
    set sndr [format %.2f [dict get $result sndr_db]]
    set tone [format %.1f [dict get $result tone_hz]]
    puts "sndr_db = $sndr"
    puts "tone_hz = $tone"
    puts [format "samples = %d over %.3f to %.3f ms" [dict get $result samples] \
        [expr {[dict get $result start_s] * 1e3}] [expr {[dict get $result stop_s] * 1e3}]]

    set kilohertz [format %g [expr {$band / 1000.0}]]
    set title "Reconstructed $tone Hz tone"
    if {$label ne ""} {
        append title " ($label)"
    }
    append title ", SNDR $sndr dB in the $kilohertz kHz band"
    set text [string map [list @OUT@ $output @TITLE@ $title @BAND@ $kilohertz \
        @DATA@ $data @NYQUIST@ [format %g [expr {$rate / 2000.0}]]] {set terminal pngcairo size 720,360 font ",9" noenhanced
set output "@OUT@"
set title "@TITLE@"
set xlabel "frequency (kHz)"
set ylabel "power relative to the tone (dB)"
set xrange [0:@NYQUIST@]
set yrange [-160:10]
set xtics 0,2,@NYQUIST@
set ytics -160,20,0
set grid xtics ytics
set key top right
set object 1 rect from first 0, graph 0 to first @BAND@, graph 1 behind fc rgb "#e3ecf7" fs solid 1.0 noborder
plot keyentry with boxes fc rgb "#e3ecf7" fs solid 1.0 noborder title "band 0 to @BAND@ kHz", \
     "@DATA@" using ($1 / 1000):2 with lines lw 1 lc rgb "#1f5fa8" title "output, 4-term Blackman-Harris window"
}]
    plots::draw [plots::write [file join $work plot.gnuplot] $text] $output
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plot_spectrum::main $argv} status]} {
        puts stderr "plot_spectrum: $status"
        exit 1
    }
    exit $status
}
