#!/usr/bin/env tclsh
# ============================================================================
# test.tcl  own tests, then the whole sign-off run on each configuration
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# Own tests
set own_status [catch {exec tclsh tests/run.tcl >@stdout 2>@stderr}]

# Sign-off, each configuration whole
set signoff_status 0
foreach config [lsort [glob signoff/*.toml]] {
    if {[string match *.limits.toml $config]} continue
    puts "\n=== signoff run $config"
    if {[catch {exec signoff run $config >@stdout 2>@stderr}]} {
        set signoff_status 1
    }
}

# Open items
puts "\n=== signoff/pending"
set handle [open signoff/pending]
puts -nonewline [read $handle]
close $handle

if {$own_status} { puts "own tests failed" }
if {$signoff_status} { puts "signoff failed" }
exit [expr {$own_status || $signoff_status}]
