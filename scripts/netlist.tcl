#!/usr/bin/env tclsh
# ============================================================================
# netlist.tcl  xschem schematic to a SPICE subcircuit
# ============================================================================

lassign $argv schematic netlist
if {$schematic eq "" || $netlist eq ""} {
    puts stderr "usage: netlist.tcl CELL.sch OUT.spice"
    exit 2
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "netlist.tcl: PDK_ROOT is not set"
    exit 2
}

# xschem needs its own folder under HOME, or it may exit without a netlist
if {![info exists env(HOME)] || $env(HOME) eq ""} {
    set env(HOME) [file normalize build/home]
}
file mkdir [file join $env(HOME) .xschem]

set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
set folder [file dirname $netlist]
file mkdir $folder
file delete -force $netlist
set cell [file rootname [file tail $netlist]]

if {[catch {exec xschem -n -s -q -x --rcfile $rcfile \
        --tcl {set top_is_subckt 1; set undo_type memory} \
        -o $folder -N [file tail $netlist] $schematic 2>@1} output]} {
    puts stderr "netlist.tcl: xschem failed on $schematic\n$output"
    exit 1
}

# an empty or cut netlist must stop the build
if {![file exists $netlist]} {
    puts stderr "netlist.tcl: no netlist written for $schematic"
    exit 1
}
set handle [open $netlist]
set text [read $handle]
close $handle
if {![regexp -line "^\\.subckt $cell " $text] || ![regexp -line {^\.ends} $text]} {
    puts stderr "netlist.tcl: $netlist has no complete .subckt $cell"
    file delete $netlist
    exit 1
}
