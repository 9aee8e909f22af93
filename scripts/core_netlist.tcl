#!/usr/bin/env tclsh
# ============================================================================
# core_netlist.tcl  one schematic netlist of the drawn core
# ============================================================================

lassign $argv level leaves netlist
if {$level eq "" || $leaves eq "" || $netlist eq ""} {
    puts stderr "usage: core_netlist.tcl LEVEL.spice LEAF_FOLDER OUT.spice"
    exit 2
}

proc fail {message} {
    puts stderr "core_netlist.tcl: $message"
    exit 1
}

# logical lines, continuations joined
proc read_lines {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

proc subckt {path name} {
    set body {}
    set inside 0
    foreach line [read_lines $path] {
        set words [string tolower [string trim $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} { set inside 1 }
        if {$inside} {
            if {[string index [string trim $line] 0] ne "*"} { lappend body $line }
            if {[lindex $words 0] eq ".ends"} { return $body }
        }
    }
    fail "no complete subcircuit $name in $path"
}

# ----------------------------------------------------------------------------
# Top cell and the leaves it calls
# ----------------------------------------------------------------------------
set top wetick_core
set body [subckt $level $top]
set cells {}
foreach line $body {
    set words [string trim $line]
    if {![string match -nocase x* $words]} continue
    set name ""
    foreach word [lrange $words 1 end] {
        if {[string first = $word] < 0} { set name $word }
    }
    if {[string match sky130_* $name]} continue
    if {$name ni $cells} { lappend cells $name }
}
if {[llength $cells] == 0} { fail "$top calls no leaf cell" }

set text "* $top schematic netlist\n"
foreach cell $cells {
    append text "\n[join [subckt [file join $leaves $cell.spice] $cell] \n]\n"
}
append text "\n[join $body \n]\n\n.end\n"

file mkdir [file dirname $netlist]
set handle [open $netlist w]
puts -nonewline $handle $text
close $handle
puts "core_netlist.tcl: $netlist holds $top and [join $cells {, }]"
