#!/usr/bin/env tclsh
# ============================================================================
# plot_delay.tcl  comparator delay against input slope
# ============================================================================

# Usage: plot_delay.tcl OUT.png [LABEL=]FOLDER ...
# Each FOLDER holds the model's ramp runs (ramp_5, ramp_25, ramp_50), by
# themselves or in blocks/, and is one corner. The label defaults to the
# corner line of FOLDER/model.params.

source [file join [file dirname [info script]] plots.tcl]

namespace eval plot_delay {
    # Comparator types: name, levels and panel title
    variable types {
        p {1 2 3}   "comp_p, pfet_01v8 pair (levels 1 to 3)"
        n {4 5 6 7} "comp_n, nfet_01v8_lvt pair (levels 4 to 7)"
    }

    # Slopes over which the fitted law is drawn, mV/us
    variable law_from 20.0
    variable law_to   60.0
}

# Ramp readings of one folder: slope -> params::event_read result
proc plot_delay::ramps {folder} {
    set blocks [plots::blocks $folder]
    set ramps [dict create]
    foreach slope $params::slopes {
        set path [file join $blocks ramp_$slope ramp.log]
        if {![file isfile $path]} {
            error "no ramp log $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        if {[catch {params::event_read $text} reading]} {
            error "$path: $reading"
        }
        dict set ramps $slope $reading
    }
    return $ramps
}

proc plot_delay::main {arguments} {
    variable types
    variable law_from
    variable law_to
    if {[llength $arguments] < 2 || [file extension [lindex $arguments 0]] ne ".png"} {
        puts stderr "usage: plot_delay.tcl OUT.png \[LABEL=\]FOLDER ..."
        return 2
    }
    set output [lindex $arguments 0]
    set work [plots::work delay]

    # Points and fitted law per corner, type and direction
    set series {}
    set index 0
    foreach corner [plots::corner_arguments [lrange $arguments 1 end]] {
        lassign $corner label folder
        set label [plots::label $label $folder]
        set ramps [plot_delay::ramps $folder]
        lassign [params::fit $ramps $params::fit_from] law residual
        foreach {type levels title} $types {
            foreach dir {1 0} {
                set name [format "%s_%s_%s" $index $type [expr {$dir ? "rise" : "fall"}]]
                set points {}
                set lines {}
                foreach level $levels {
                    foreach slope [lsort -real [dict keys $ramps]] {
                        lappend points [format "%g %.2f %d" $slope [dict get $ramps $slope delay $level $dir] $level]
                    }
                    lassign [dict get $law $level $dir] d0 k
                    for {set step 0} {$step <= 40} {incr step} {
                        set slope [expr {$law_from * ($law_to / $law_from) ** ($step / 40.0)}]
                        lappend lines [format "%.4f %.3f" $slope [expr {$d0 + $k / $slope}]]
                    }
                    lappend lines ""
                }
                plots::write [file join $work points_$name.dat] [join $points \n]\n
                plots::write [file join $work law_$name.dat] [join $lines \n]
                dict lappend series $type [list $index $label $dir \
                    [file join $work points_$name.dat] [file join $work law_$name.dat]]
            }
        }
        puts [format "%s: law fitted from %s mV/us, worst residual %.1f ns over %s mV/us" \
            $label $params::fit_from $residual [join [lsort -real [dict keys $ramps]] ", "]]
        incr index
    }

    # One panel a comparator type
    set text [string map [list @OUT@ $output @FROM@ $params::fit_from] {set terminal pngcairo size 720,360 font ",9" noenhanced
set output "@OUT@"
set multiplot layout 1,2 title "Comparator delay from the tap crossing to hit (points) and the law d0 + k/S fitted from @FROM@ mV/us (lines)"
set logscale x
set xrange [4:70]
set xtics ("5" 5, "10" 10, "20" 20, "25" 25, "50" 50)
set xlabel "input slope (mV/us)"
set ylabel "delay (ns)"
set grid xtics ytics
set key top right
}]
    foreach {type levels title} $types {
        append text "set title \"$title\"\n"
        set plots {}
        foreach entry [dict get $series $type] {
            lassign $entry index label dir points lines
            set colour [plots::colour $index]
            set style [expr {$dir ? "dt 1" : "dt 2"}]
            set mark [expr {$dir ? 9 : 11}]
            lappend plots "\"$lines\" using 1:2 with lines $style lw 1 lc rgb \"$colour\" notitle"
            lappend plots "\"$points\" using 1:2 with points pt $mark ps 1.1 lc rgb \"$colour\" notitle"
            lappend plots "keyentry with linespoints $style pt $mark ps 1.1 lc rgb \"$colour\"\
                title \"$label [expr {$dir ? "rising" : "falling"}]\""
        }
        append text "plot [join $plots ", \\\n     "]\n"
    }
    append text "unset multiplot\n"
    plots::draw [plots::write [file join $work plot.gnuplot] $text] $output
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plot_delay::main $argv} status]} {
        puts stderr "plot_delay: $status"
        exit 1
    }
    exit $status
}
