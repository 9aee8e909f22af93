#!/usr/bin/env tclsh
# ============================================================================
# setup.tcl  checks and installs the tools the project runs
# ============================================================================

# Tools of the machine image, and the Debian package that brings each one
# where the image lacks it
set tools {
    ngspice  ngspice
    iverilog iverilog
    vvp      iverilog
    yosys    yosys
    xschem   xschem
    make     make
    signoff  {}
}

set missing {}
set packages {}
foreach {tool package} $tools {
    if {[auto_execok $tool] eq ""} {
        lappend missing $tool
        if {$package ne "" && $package ni $packages} { lappend packages $package }
    }
}

if {[llength $packages] > 0} {
    puts "setup: installing [join $packages {, }]"
    if {[catch {exec apt-get update -q >@stdout 2>@stderr} message]
            || [catch {exec apt-get install -y -q {*}$packages >@stdout 2>@stderr} message]} {
        puts stderr "setup: apt-get failed: $message"
        exit 1
    }
}

set still {}
foreach tool $missing {
    if {[auto_execok $tool] eq ""} { lappend still $tool }
}
if {[llength $still] > 0} {
    puts stderr "setup: missing [join $still {, }]; signoff comes with the machine image and cannot be installed here"
    exit 1
}

if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) sky130A]]} {
    puts stderr "setup: PDK_ROOT does not hold sky130A"
    exit 1
}

# d_cosim loads Icarus through ngspice's ivlng library
set found 0
foreach folder {/usr/local/lib/ngspice /usr/lib/ngspice /usr/lib/x86_64-linux-gnu/ngspice} {
    if {[file exists [file join $folder ivlng.so]]} { set found 1 }
}
if {!$found} {
    puts stderr "setup: ngspice has no ivlng library for d_cosim"
    exit 1
}
puts "setup: tools present"
