# ============================================================================
# harness.tcl  counters and checks shared by the Tcl tests
# ============================================================================

set root [file normalize [file join [file dirname [info script]] .. ..]]
set passed 0
set failed 0

proc result {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

# The script, run in the caller's frame, must raise an error matching pattern
proc expect_error {name script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        result $name [string match $pattern $message] "wrong error: $message"
    } else {
        result $name 0 "no error"
    }
}

# Summary line read by tests/run.tcl, and the exit status
proc finish {group} {
    global passed failed
    puts "$group: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
