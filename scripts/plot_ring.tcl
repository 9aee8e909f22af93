#!/usr/bin/env tclsh
# ============================================================================
# plot_ring.tcl  ring frequency against DAC code
# ============================================================================

# Usage: plot_ring.tcl OUT.png [LABEL=]PARAMS ...
# PARAMS is a model parameter file or a folder holding model.params, one a
# corner. The label defaults to the file's corner line.

source [file join [file dirname [info script]] plots.tcl]

namespace eval plot_ring {
    # Calibration window, MHz: 8 MHz +-4 %
    variable window_low  7.68
    variable window_high 8.32
}

proc plot_ring::main {arguments} {
    variable window_low
    variable window_high
    if {[llength $arguments] < 2 || [file extension [lindex $arguments 0]] ne ".png"} {
        puts stderr "usage: plot_ring.tcl OUT.png \[LABEL=\]PARAMS ..."
        return 2
    }
    set output [lindex $arguments 0]
    set work [plots::work ring]

    # Table of each corner
    set plots {}
    set index 0
    foreach corner [plots::corner_arguments [lrange $arguments 1 end]] {
        lassign $corner label path
        set path [plots::params_path $path]
        set params [plots::read_params $path]
        if {$label eq ""} {
            set label [dict get $params corner]
        }
        set table [dict get $params freq]
        if {[dict size $table] < 2} {
            error "$path holds [dict size $table] freq lines, two at least are needed"
        }
        set rows {}
        foreach code [lsort -integer [dict keys $table]] {
            lappend rows [format "%d %.6f" $code [dict get $table $code]]
        }
        set data [plots::write [file join $work freq_$index.dat] [join $rows \n]\n]
        lappend plots "\"$data\" using 1:2 with linespoints pt 7 ps 0.8 lw 1.5\
            lc rgb \"[plots::colour $index]\" title \"$label\""
        puts [format "%s: %d codes, %.3f to %.3f MHz" $label [dict size $table] \
            [tcl::mathfunc::min {*}[dict values $table]] [tcl::mathfunc::max {*}[dict values $table]]]
        incr index
    }

    set text [string map [list @OUT@ $output @LOW@ $window_low @HIGH@ $window_high] {set terminal pngcairo size 720,360 font ",9" noenhanced
set output "@OUT@"
set title "Ring frequency against DAC code (model table, linear between the measured codes)"
set xlabel "DAC code"
set ylabel "frequency (MHz)"
set xrange [-0.5:31.5]
set xtics 0,4,31
set mxtics 4
set grid xtics ytics
set key top left Left reverse
set object 1 rect from graph 0, first @LOW@ to graph 1, first @HIGH@ behind fc rgb "#d9d9d9" fs solid 1.0 noborder
}]
    append text "plot keyentry with boxes fc rgb \"#d9d9d9\" fs solid 1.0 noborder\
        title \"calibration window $window_low to $window_high MHz\", \\\n     [join $plots ", \\\n     "]\n"
    plots::draw [plots::write [file join $work plot.gnuplot] $text] $output
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plot_ring::main $argv} status]} {
        puts stderr "plot_ring: $status"
        exit 1
    }
    exit $status
}
