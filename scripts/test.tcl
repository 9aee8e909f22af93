#!/usr/bin/env tclsh
# ============================================================================
# test.tcl  whole sign-off run on each configuration, own tests beside
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# ----------------------------------------------------------------------------
# Sign-off, each configuration whole
# ----------------------------------------------------------------------------
# The channel configuration holds the longest runs, so every configuration
# starts first with its output kept in a log, and the own tests run beside
# them. A run that leaves no exit status within the poll limit fails.

set configs {}
foreach config [lsort [glob signoff/*.toml]] {
    if {![string match *.limits.toml $config]} { lappend configs $config }
}
set main signoff/wetick.toml
if {$main ni $configs} {
    puts stderr "test: $main is missing"
    exit 1
}
set configs [linsert [lsearch -all -inline -not -exact $configs $main] 0 $main]

set logs [file join build signoff-logs]
file mkdir $logs
set runs {}
foreach config $configs {
    set name [file rootname [file tail $config]]
    set log [file join $logs $name.log]
    set status [file join $logs $name.status]
    file delete -force $status
    exec sh -c {signoff run "$1" > "$2" 2>&1; echo $? > "$3"} sh $config $log $status &
    puts "=== signoff run $config started (log $log)"
    lappend runs $config $log $status
}

# Own tests
set own_status [catch {exec tclsh tests/run.tcl 2>@1} output]
puts $output
if {![regexp -line {^tests: \d+ passed, \d+ failed$} $output summary]} {
    set summary "tests: 0 passed, 1 failed"
    set own_status 1
}

# Sign-off results
set signoff_status 0
set polls 0
foreach {config log status} $runs {
    while {![file exists $status] && $polls < 2160} {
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
