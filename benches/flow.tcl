#!/usr/bin/env tclsh
# ============================================================================
# flow.tcl  slack, routing and power of the logic's OpenROAD flow
# ============================================================================

package require json

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {slow fast}
    variable checks  {setup hold}
}

# ----------------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------------

# 6_corner_slack.rpt: one slack table a corner and check, then check_setup's
# warnings, then "end". Gives a dict of corner, check and worst slack in ns,
# and the warning lines.
proc flow::corner_slack {text} {
    variable corners
    variable checks
    set section ""
    set slacks [dict create]
    set warnings {}
    set ended 0
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$ended} {
            if {$line ne ""} { error "corner slack report: line after end: $line" }
            continue
        }
        if {[regexp {^corner (\S+) (\S+)$} $line - corner check]} {
            if {$corner ni $corners || $check ni $checks} {
                error "corner slack report: unknown section '$line'"
            }
            if {[dict exists $slacks $corner $check]} {
                error "corner slack report: section '$line' twice"
            }
            set section table
            dict set slacks $corner $check {}
        } elseif {$line eq "check_setup"} {
            set section warnings
        } elseif {$line eq "end"} {
            set ended 1
        } elseif {$section eq "warnings"} {
            if {$line ne ""} { lappend warnings $line }
        } elseif {$section eq "table"} {
            if {$line eq "" || [regexp {^Group\s+Slack$} $line] || [regexp {^-+$} $line]} continue
            if {![regexp {^(\S.*?)\s+(-?[0-9]+\.[0-9]+)$} $line - group slack]} {
                error "corner slack report: unread line '$line'"
            }
            dict set slacks $corner $check [linsert [dict get $slacks $corner $check] end $slack]
        } elseif {$line ne ""} {
            error "corner slack report: line outside a section '$line'"
        }
    }
    if {!$ended} {
        error "corner slack report: no end line, the report is cut short"
    }
    set result [dict create warnings $warnings]
    foreach corner $corners {
        foreach check $checks {
            if {![dict exists $slacks $corner $check]} {
                error "corner slack report: no $check table at the $corner corner"
            }
            set values [dict get $slacks $corner $check]
            if {[llength $values] == 0} {
                error "corner slack report: empty $check table at the $corner corner"
            }
            dict set result $corner $check [tcl::mathfunc::min {*}$values]
        }
    }
    return $result
}

# Detailed route log: the violation count after the last iteration, from a
# route that ran to its end
proc flow::route_violations {text} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$} $text]
    if {[llength $counts] == 0} {
        error "route log: no violation count"
    }
    set count [lindex $counts end]
    if {![string is digit -strict $count]} {
        error "route log: violation count '$count' is not a number"
    }
    set last [lindex [regexp -all -indices -inline -line {^\[INFO DRT-0199\]} $text] end 0]
    if {[string first {[INFO DRT-0198] Complete detail routing.} $text $last] < 0} {
        error "route log: detailed routing did not complete"
    }
    return $count
}

# report_power: total of the Total row in uW. The row's total must be the
# sum of its internal, switching and leakage columns.
proc flow::power_uw {text} {
    set rows [regexp -all -inline -line {^Total\s+(.*)$} $text]
    if {[llength $rows] != 2} {
        error "power report: [expr {[llength $rows] / 2}] Total rows, expected one"
    }
    set fields [regexp -all -inline {\S+} [lindex $rows 1]]
    if {[llength $fields] != 5 || ![regexp {^[0-9.]+%$} [lindex $fields 4]]} {
        error "power report: unread Total row '[lindex $rows 0]'"
    }
    foreach value [lrange $fields 0 3] {
        if {![string is double -strict $value] || $value < 0} {
            error "power report: '$value' in the Total row is not a power"
        }
    }
    lassign $fields internal switching leakage total
    set sum [expr {$internal + $switching + $leakage}]
    if {$total <= 0 || abs($sum - $total) > 1e-3 * $total} {
        error "power report: Total row's columns do not add up ($sum W against $total W)"
    }
    return [expr {$total * 1e6}]
}

# Activity run: every record out, in order, so the activity shows the logic
# at work
proc flow::check_activity {text} {
    if {![regexp -line {^activity_records (\d+) of (\d+), (\d+) wrong$} $text - out sent wrong]} {
        error "activity run: no record count"
    }
    if {$sent == 0 || $out != $sent || $wrong != 0} {
        error "activity run: $out records of $sent out, $wrong wrong"
    }
}

# Final metrics (6_report.json): cells and their area
proc flow::design_size {text} {
    if {[catch {json::json2dict $text} metrics]} {
        error "final metrics: not JSON: $metrics"
    }
    set result [dict create]
    foreach {name key} {cells finish__design__instance__count area_um2 finish__design__instance__area} {
        if {![dict exists $metrics $key]} {
            error "final metrics: no $key"
        }
        set value [dict get $metrics $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "final metrics: $key is '$value'"
        }
        dict set result $name $value
    }
    return $result
}

proc flow::read_file {path} {
    if {![file exists $path]} {
        error "no [file tail $path] in [file dirname $path]"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

proc flow::main {} {
    variable root
    global env
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build flow]}]
    set folder [file normalize $folder]
    file mkdir $folder

    set start [clock milliseconds]
    if {[catch {exec tclsh [file join $root flow run.tcl] $folder >& [file join $folder run.log]} message]} {
        error "flow run failed ($message), see [file join $folder run.log] and flow.log"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set reports [file join $folder reports sky130hd wetick_logic base]
    set logs    [file join $folder logs sky130hd wetick_logic base]
    set slack   [flow::corner_slack [flow::read_file [file join $reports 6_corner_slack.rpt]]]
    set route   [flow::route_violations [flow::read_file [file join $logs 5_2_route.log]]]
    flow::check_activity [flow::read_file [file join $folder activity.log]]
    set power   [flow::power_uw [flow::read_file [file join $folder power.rpt]]]
    set size    [flow::design_size [flow::read_file [file join $logs 6_report.json]]]

    foreach corner {slow fast} {
        foreach check {setup hold} {
            puts [format "%s_slack_%s_ns = %.3f" $check $corner [dict get $slack $corner $check]]
        }
    }
    puts "route_violations = $route"
    puts [format "power_uw = %.3f" $power]
    puts [format "cells = %d" [expr {int([dict get $size cells])}]]
    puts [format "area_um2 = %.1f" [dict get $size area_um2]]
    puts "constraint_warnings = [llength [dict get $slack warnings]]"
    puts [format "run_s = %.0f" $seconds]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
