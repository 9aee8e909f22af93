#!/usr/bin/env tclsh
# ============================================================================
# plot_phases.tcl  the 14 phase steps of the ring
# ============================================================================

# Usage: plot_phases.tcl OUT.png [LABEL=]PARAMS ...
# PARAMS is a model parameter file or a folder holding model.params, one a
# corner. The label defaults to the file's corner line.

source [file join [file dirname [info script]] plots.tcl]

namespace eval plot_phases {
    # Bounds drawn on the steps, in units of T/14
    variable low  0.75
    variable high 1.25
}

proc plot_phases::main {arguments} {
    variable low
    variable high
    if {[llength $arguments] < 2 || [file extension [lindex $arguments 0]] ne ".png"} {
        puts stderr "usage: plot_phases.tcl OUT.png \[LABEL=\]PARAMS ..."
        return 2
    }
    set output [lindex $arguments 0]
    set work [plots::work phases]

    # One column of steps a corner
    set labels {}
    set columns {}
    foreach corner [plots::corner_arguments [lrange $arguments 1 end]] {
        lassign $corner label path
        set path [plots::params_path $path]
        set params [plots::read_params $path]
        if {$label eq ""} {
            set label [dict get $params corner]
        }
        set steps [plots::phase_steps $params $path]
        lappend labels $label
        lappend columns $steps
        puts [format "%s: steps %.3f to %.3f of T/14" $label \
            [tcl::mathfunc::min {*}$steps] [tcl::mathfunc::max {*}$steps]]
    }
    set rows {}
    for {set step 0} {$step < 14} {incr step} {
        set row [list $step]
        foreach steps $columns {
            lappend row [format %.4f [lindex $steps $step]]
        }
        lappend rows [join $row " "]
    }
    set data [plots::write [file join $work steps.dat] [join $rows \n]\n]

    set text [string map [list @OUT@ $output @LOW@ $low @HIGH@ $high] {set terminal pngcairo size 720,360 font ",9" noenhanced
set output "@OUT@"
set title "Ring phase steps from the phase starts of the model's parameters"
set xlabel "step k, from phase k to phase k+1 (step 13 wraps to phase 0)"
set ylabel "step (T/14)"
set xrange [-0.6:13.6]
set yrange [0:1.6]
set ytics 0,0.25,1.5
set grid ytics
set key top center horizontal
set style data histograms
set style histogram clustered gap 1
set style fill solid 0.8 border -1
set boxwidth 0.9
set arrow 1 from graph 0, first @LOW@ to graph 1, first @LOW@ nohead dt 2 lw 1.5 lc rgb "#444444" front
set arrow 2 from graph 0, first @HIGH@ to graph 1, first @HIGH@ nohead dt 2 lw 1.5 lc rgb "#444444" front
set rmargin 10
set label 1 "bound @LOW@" at graph 1, first @LOW@ left offset 1,0
set label 2 "bound @HIGH@" at graph 1, first @HIGH@ left offset 1,0
}]
    set plots {}
    set index 0
    foreach label $labels {
        set column [expr {$index + 2}]
        lappend plots "\"$data\" using $column:xtic(1) lc rgb \"[plots::colour $index]\" title \"$label\""
        incr index
    }
    append text "plot [join $plots ", \\\n     "]\n"
    plots::draw [plots::write [file join $work plot.gnuplot] $text] $output
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plot_phases::main $argv} status]} {
        puts stderr "plot_phases: $status"
        exit 1
    }
    exit $status
}
