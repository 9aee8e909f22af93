#!/usr/bin/env tclsh
# ============================================================================
# test_noise.tcl  noise bench measures on a known circuit
# ============================================================================

source [file join [file dirname [info script]] harness.tcl]

set scratch [file join $root build tests noise]
file mkdir $scratch

# The bench's own .control block on the known circuit
proc control_block {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {(?w)^\.control$.*?^\.endc$} $text block]} {
        error "no .control block in $path"
    }
    return $block
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text - value] || ![string is double -strict $value]} {
        error "no figure $name"
    }
    return $value
}

proc near {value expected} {
    expr {abs($value - $expected) <= 0.02 * abs($expected)}
}

set handle [open [file join $root tests cases noise_known.cir]]
set circuit [read $handle]
close $handle
set block [control_block [file join $root benches noise.sp]]

proc run_deck {name circuit block} {
    global scratch
    set deck [file join $scratch $name.sp]
    set handle [open $deck w]
    puts $handle "$circuit\n.option sparse\n$block\n.end"
    close $handle
    catch {exec ngspice -b $deck 2>@1} log
    return $log
}

set log [run_deck noise_known $circuit $block]

if {[catch {
    set c1 [figure $log c1_rms_uv]
    set c2 [figure $log c2_rms_uv]
    set gain [figure $log c4_gain]
    set held [figure $log c4_s2_v]
    set rms_p [figure $log rms_p_uv]
    set rms_n [figure $log rms_n_uv]
    set rms_max [figure $log rms_max_uv]
    set tap [figure $log ladder_l4_rms_uv]
    set density [figure $log ladder_l4_density_nv]
} message]} {
    result noise_figures 0 $message
} else {
    # sqrt(kT/C) at 27 C: 64.35 uV for 1 pF, 128.7 uV for 0.25 pF, 160.9 uV for 0.16 pF
    result noise_known [expr {[near $c1 64.35] && [near $c2 128.7]}] "c1 $c1 uV, c2 $c2 uV"
    result noise_gain [near $gain 10.0] "gain $gain"
    result noise_held [near $held 0.99] "s2 $held V"
    result noise_worst_p [near $rms_p 128.7] "rms_p $rms_p uV"
    result noise_worst_n [near $rms_n 160.9] "rms_n $rms_n uV"
    result noise_worst [near $rms_max 160.9] "rms_max $rms_max uV"
    result noise_tap [expr {[near $tap 64.35] && [near $density 40.7]}] "tap $tap uV, $density nV/rtHz"
}

# A comparator off its held operating point gives no noise figure
foreach {name change} {
    noise_switched  {"xc3 w3 hold stand_in cap=4p" "xc3 w3 hold stand_in cap=4p rest=1.8"}
    noise_off_level {"xc6 w6 hold stand_in cap=1p" "xc6 w6 0 stand_in cap=1p"}
} {
    set log [run_deck $name [string map $change $circuit] $block]
    expect_error $name {figure $log rms_max_uv} "*no figure*"
}

# A circuit without the comparators prints no figure
set log [run_deck noise_empty "* empty\nr1 a 0 1k\nvsig4 a 0 0" $block]
expect_error noise_missing {figure $log c1_rms_uv} "*no figure*"
expect_error noise_no_block {control_block [file join $root tests cases noise_known.cir]} "*no .control*"

finish noise
