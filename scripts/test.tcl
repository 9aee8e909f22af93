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

# ----------------------------------------------------------------------------
# Sign-off, each configuration whole
# ----------------------------------------------------------------------------
# The channel configuration holds the longest runs, so every other
# configuration runs beside it with its output kept in a log, printed once
# it is done. A run that leaves no exit status within the poll limit fails.

set configs {}
foreach config [lsort [glob signoff/*.toml]] {
    if {![string match *.limits.toml $config]} { lappend configs $config }
}
set main signoff/wetick.toml
if {$main ni $configs} {
    puts stderr "test: $main is missing"
    exit 1
}

set logs [file join build signoff-logs]
file mkdir $logs
set beside {}
foreach config $configs {
    if {$config eq $main} continue
    set name [file rootname [file tail $config]]
    set log [file join $logs $name.log]
    set status [file join $logs $name.status]
    file delete -force $status
    exec sh -c {signoff run "$1" > "$2" 2>&1; echo $? > "$3"} sh $config $log $status &
    puts "=== signoff run $config started beside the channel (log $log)"
    lappend beside $config $log $status
}

set signoff_status 0
puts "\n=== signoff run $main"
if {[catch {exec signoff run $main >@stdout 2>@stderr}]} {
    set signoff_status 1
}

set polls 0
foreach {config log status} $beside {
    while {![file exists $status] && $polls < 1440} {
        after 5000
        incr polls
    }
    puts "\n=== signoff run $config"
    if {[file exists $log]} {
        set handle [open $log]
        puts -nonewline [read $handle]
        close $handle
    }
    if {![file exists $status]} {
        puts "test: signoff run $config left no exit status"
        set signoff_status 1
        continue
    }
    set handle [open $status]
    set code [string trim [read $handle]]
    close $handle
    if {$code ne "0"} { set signoff_status 1 }
}

# Open items
puts "\n=== signoff/pending"
set handle [open signoff/pending]
puts -nonewline [read $handle]
close $handle

if {$signoff_status} { puts "\nsignoff run failed" }
puts "\n$summary"
exit [expr {$own_status || $signoff_status}]
