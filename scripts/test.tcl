#!/usr/bin/env tclsh
# ============================================================================
# test.tcl  own tests, then the whole sign-off run on each configuration
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# Own tests
set own_status [catch {exec tclsh tests/run.tcl 2>@1} output]
puts $output
if {![regexp -line {^tests: \d+ passed, \d+ failed$} $output summary]} {
    set summary "tests: 0 passed, 1 failed"
    set own_status 1
}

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

if {$signoff_status} { puts "\nsignoff run failed" }
puts "\n$summary"
exit [expr {$own_status || $signoff_status}]
