#!/usr/bin/env tclsh
# ============================================================================
# crossed.tcl  one bench at every crossed corner, as a table
# ============================================================================

namespace eval crossed {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable config benches/crossed.toml
    variable corners {
        tt ss ff
        ff_1v7_hot_low ss_1v7_hot_high ss_1v7_cold_low ff_1v9_hot_high
        sf_1v7_cold fs_1v7_cold sf_1v9_hot fs_1v9_hot
        tt_1v7_cold tt_1v9_hot
    }
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# Figures a bench printed, "name = number" a line, in the order first seen.
# A name printed twice keeps its last value, as the sign-off reads it.
proc crossed::figures {text} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp "^\\s*(\[A-Za-z_\]\[A-Za-z0-9_\]*)\\s+=\\s+($number)\\s*\$" $line - name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# The log of one corner's run: run.log of a deck, command.log of a command
proc crossed::corner_log {folder bench corner} {
    foreach name {run.log command.log} {
        set path [file join $folder spec $bench $corner $name]
        if {[file exists $path]} {
            set handle [open $path]
            set text [read $handle]
            close $handle
            return $text
        }
    }
    error "no log of $bench at $corner under $folder"
}

# The netlists a run simulated, from its netlists folder: each cell with
# "schematic" or "extracted" (a netlist whose header says Magic extracted
# it). values.csv's netlist column is not read: it says schematic for rows
# whose deck holds the extracted core beside schematic cells.
proc crossed::netlists {folder} {
    set paths [lsort [glob -nocomplain -directory [file join $folder netlists] *.spice]]
    if {[llength $paths] == 0} {
        return "unrecorded"
    }
    set kinds {}
    foreach path $paths {
        set name [file tail $path]
        if {[regsub {\.schematic\.spice$} $name "" cell]} {
            lappend kinds "$cell schematic"
            continue
        }
        set cell [file rootname $name]
        set handle [open $path]
        set head [read $handle 2000]
        close $handle
        if {[regexp -nocase {extracted} $head]} {
            lappend kinds "$cell extracted"
        } else {
            lappend kinds "$cell unknown"
        }
    }
    return [join $kinds ", "]
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

# A list-table with one row a corner and one column a figure, the figures
# named in wanted or else every figure printed. Every corner must have
# printed at least one figure; one it did not print stays empty.
proc crossed::table {bench columns {wanted {}}} {
    set names $wanted
    foreach {corner values} $columns {
        if {[dict size $values] == 0} {
            error "$bench printed no figure at $corner"
        }
        if {[llength $wanted] == 0} {
            foreach name [dict keys $values] {
                if {$name ni $names} { lappend names $name }
            }
        }
    }
    set lines [list ".. list-table::" "   :header-rows: 1" "" "   * - Corner"]
    foreach name $names {
        lappend lines "     - ``$name``"
    }
    foreach {corner values} $columns {
        lappend lines "   * - $corner"
        foreach name $names {
            if {[dict exists $values $name]} {
                lappend lines "     - [format %.4g [dict get $values $name]]"
            } else {
                lappend lines "     -"
            }
        }
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# Runs the bench at every corner and notes the commit and date of the run
proc crossed::run {bench jobs} {
    variable config
    variable corners
    set folder [file join build crossed $bench]

    # signoff sim exits non-zero for a failing row too, so each corner's
    # log is read instead of its status
    set status [catch {exec signoff sim $config $bench --corner [join $corners ,] \
        -j $jobs --out $folder >@stdout 2>@stderr}]

    if {[catch {exec git rev-parse --short HEAD} commit]} {
        set commit unknown
    }
    if {![catch {exec git status --porcelain --untracked-files=no} dirty] && $dirty ne ""} {
        append commit " with uncommitted changes"
    }
    set handle [open [file join $folder crossed.info] w]
    puts $handle [list commit $commit date [clock format [clock seconds] -format %Y-%m-%d -gmt 1] \
        status $status]
    close $handle
}

# Writes doc/crossed/BENCH.rst from the folder of the last run
proc crossed::write {bench wanted} {
    variable corners
    set folder [file join build crossed $bench]
    set info_path [file join $folder crossed.info]
    if {![file exists $info_path]} {
        error "no run of $bench under $folder"
    }
    set handle [open $info_path]
    set info [read $handle]
    close $handle

    set columns {}
    foreach corner $corners {
        lappend columns $corner [crossed::figures [crossed::corner_log $folder $bench $corner]]
    }
    set netlist [crossed::netlists $folder]

    set path [file join doc crossed $bench.rst]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle ".. Generated by scripts/crossed.tcl (make crossed BENCH=$bench); do not edit."
    puts $handle ""
    puts $handle "Bench $bench (netlists: $netlist), from the run of commit [dict get $info commit]\
        on [dict get $info date] (signoff sim exit status [dict get $info status])."
    puts $handle ""
    puts $handle [crossed::table $bench $columns $wanted]
    close $handle
    puts "crossed: wrote $path"
}

proc crossed::main {arguments} {
    variable root
    cd $root
    if {[lindex $arguments 0] eq "--table"} {
        lassign $arguments - bench wanted
        crossed::write $bench $wanted
        return
    }
    lassign $arguments bench jobs wanted
    if {$jobs eq ""} { set jobs 2 }
    crossed::run $bench $jobs
    crossed::write $bench $wanted
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: crossed.tcl BENCH ?JOBS? ?FIGURES? | crossed.tcl --table BENCH ?FIGURES?"
        exit 2
    }
    if {[catch {crossed::main $argv} message]} {
        puts stderr "crossed: $message"
        exit 1
    }
}
