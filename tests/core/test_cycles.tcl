# ============================================================================
# test_cycles.tcl  tests of the ring clock cycle count
# ============================================================================

source [file join [file dirname [info script]] .. events harness.tcl]
cd $root
set scratch [file join build tests cycles]
file mkdir $scratch

# PWL of full or partial swings: list of {start period count low high}
proc pwl {bursts} {
    set points {0 0}
    foreach burst $bursts {
        lassign $burst start period count low high
        set t $start
        for {set i 0} {$i < $count} {incr i} {
            set quarter [expr {$period / 10.0}]
            lappend points [expr {$t + 0.1e-9}] $low \
                [expr {$t + 4 * $quarter}] $low [expr {$t + 5 * $quarter}] $high \
                [expr {$t + 9 * $quarter}] $high [expr {$t + 10 * $quarter}] $low
            set t [expr {$t + $period}]
        }
    }
    return "pwl([join $points { }])"
}

# run the counter on two sources, return its printed figures
proc count_cycles {name first second nodes} {
    global scratch root
    set deck [file join $scratch $name.sp]
    set handle [open $deck w]
    puts $handle "* cycle count test $name"
    puts $handle "vdd vdd 0 1.8"
    puts $handle "va code0 0 $first"
    puts $handle "vb code31 0 $second"
    puts $handle "ra code0 0 1k"
    puts $handle "rb code31 0 1k"
    puts $handle ".control"
    puts $handle "set num_threads=1"
    puts $handle "tran 1n 3.5u"
    puts $handle "set cycle_nodes = ( $nodes )"
    puts $handle "let cycle_start = 1u"
    puts $handle "let cycle_stop = 3u"
    puts $handle ".endc"
    puts $handle ".include [file join $root benches cycles.ctl]"
    puts $handle ".end"
    close $handle
    set status [catch {exec ngspice -b $deck 2>@1} output]
    set figures {}
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $key $value
    }
    return [list $status $figures $output]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# code0: 4 cycles before the window, 12 full cycles of 100 ns inside it and
# 3 swings from 0.3 to 1.5 V; code31: 5 full cycles of 200 ns.
set first [pwl {
    {0.4e-6 100e-9 4 0 1.8}
    {1.2e-6 100e-9 12 0 1.8}
    {2.5e-6 100e-9 3 0.3 1.5}
}]
set second [pwl {{1.5e-6 200e-9 5 0 1.8}}]
lassign [count_cycles known $first $second "code0 code31"] status figures output
result known_runs [expr {$status == 0}] [string range $output end-300 end]
foreach {key expected tolerance} {
    cycles_code0      12  0
    cycles_code31     5   0
    freq_mhz_code0    10  0.01
    freq_mhz_code31   5   0.01
} {
    if {![dict exists $figures $key]} {
        result $key 0 "not printed"
    } else {
        set value [dict get $figures $key]
        result $key [near $value $expected $tolerance] "$value, expected $expected"
    }
}

# the same sources on swapped nodes must give swapped figures
lassign [count_cycles swapped $second $first "code0 code31"] status figures output
result swapped [expr {$status == 0 && [dict exists $figures cycles_code0]
    && [dict get $figures cycles_code0] == 5 && [dict get $figures cycles_code31] == 12}] \
    [string range $output end-300 end]

# ----------------------------------------------------------------------------
# A missing node must fail the run
# ----------------------------------------------------------------------------
lassign [count_cycles missing $first $second "code0 nosuch"] status figures output
result missing_node [expr {![dict exists $figures cycles_nosuch]
    && [regexp -nocase {error} $output]}] "printed [dict keys $figures]"

finish cycles
