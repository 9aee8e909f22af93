#!/usr/bin/env tclsh
# ============================================================================
# test_plots.tcl  readers and figures of the datasheet plots
# ============================================================================

source [file join [file dirname [info script]] .. events harness.tcl]
source [file join $root scripts plots.tcl]

set scratch [file join $root build tests plots]
file delete -force $scratch
file mkdir $scratch
set typical [file join $root tests cases model_typical.params]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Copy of the typical parameter file with lines replaced: pairs of a
# pattern for the old line and the new line ("" drops it)
proc variant {name changes} {
    global scratch typical
    set handle [open $typical]
    set lines [split [read $handle] \n]
    close $handle
    foreach {pattern replacement} $changes {
        set index [lsearch -regexp $lines $pattern]
        if {$index < 0} {
            error "variant $name: no line matches $pattern"
        }
        if {$replacement eq ""} {
            set lines [lreplace $lines $index $index]
        } else {
            lset lines $index $replacement
        }
    }
    set path [file join $scratch $name.params]
    plots::write $path [join $lines \n]
    return $path
}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

set params [plots::read_params $typical]
result read_corner [expr {[dict get $params corner] eq "tt"}] "corner [dict get $params corner]"
result read_freq [expr {[dict size [dict get $params freq]] == 32
    && [near [dict get $params freq 13] 8.0 1e-9] && [near [dict get $params freq 31] 13.2668 1e-9]}] \
    "[dict size [dict get $params freq]] codes, code 13 [dict get $params freq 13] MHz"
result read_delay [expr {[dict get $params delay 4 0] eq {580.0 1800.0}}] "level 4 falling [dict get $params delay 4 0]"

expect_error missing_file {plots::read_params [file join $scratch no_such.params]} "*no parameter file*"
expect_error empty_file {plots::read_params [plots::write [file join $scratch empty.params] "# nothing\n"]} \
    "*empty parameter file*"
expect_error no_header {plots::read_params [variant no_header {{^wetick_model_params} ""}]} \
    "*expected 'wetick_model_params 1'*"
expect_error unknown_item {plots::read_params [variant unknown_item {{^freq 13 } "frequency 13 8.0"}]} \
    "*unknown item 'frequency'*"
expect_error garbled_number {plots::read_params [variant garbled_number {{^freq 13 } "freq 13 8.0x"}]} \
    "*'8.0x' is not a number*"
expect_error nan_number {plots::read_params [variant nan_number {{^freq 13 } "freq 13 nan"}]} \
    "*'nan' is not a number*"
expect_error short_line {plots::read_params [variant short_line {{^phase  4 } "phase 4"}]} \
    "*'phase' needs 2 numbers*"
expect_error freq_twice {plots::read_params [variant freq_twice {{^freq 14 } "freq 13 8.2"}]} \
    "*freq of code 13 given twice*"
expect_error code_range {plots::read_params [variant code_range {{^freq 14 } "freq 32 8.2"}]} \
    "*code 0 to 31*"
expect_error phase_fraction {plots::read_params [variant phase_fraction {{^phase 13 } "phase 13 1.02"}]} \
    "*fraction from -0.5 to below 1*"
set early [plots::read_params [variant phase_early {{^phase  0 } "phase 0 -0.00005"}]]
result phase_early [expr {[dict get $early phase 0] == -0.00005}] "phase 0 [dict get $early phase 0]"

# ----------------------------------------------------------------------------
# Phase steps
# ----------------------------------------------------------------------------
# Even starts give steps of exactly 1. Phase 3 moved to 0.25 gives steps 2
# and 3 of 1.5 and 0.5, phase 13 moved to 0.9 gives steps 12 and 13 of 0.6
# and 1.4 (the wrapped one).

set steps [plots::phase_steps $params $typical]
set flat 1
foreach step $steps { if {![near $step 1.0 1e-4]} { set flat 0 } }
result steps_even $flat "steps $steps"

set path [variant steps_moved {{^phase  3 } "phase 3 0.25" {^phase 13 } "phase 13 0.9"}]
set steps [plots::phase_steps [plots::read_params $path] $path]
result steps_moved [expr {[near [lindex $steps 2] 1.5 1e-4] && [near [lindex $steps 3] 0.5 1e-4]}] \
    "steps 2 and 3: [lrange $steps 2 3]"
result steps_wrapped [expr {[near [lindex $steps 12] 0.6 1e-4] && [near [lindex $steps 13] 1.4 1e-4]}] \
    "steps 12 and 13: [lrange $steps 12 13]"

set path [variant steps_missing {{^phase  7 } ""}]
expect_error steps_missing {plots::phase_steps [plots::read_params $path] $path} "*13 phase lines, not 14*"
set path [variant steps_order {{^phase  3 } "phase 3 0.10"}]
expect_error steps_order {plots::phase_steps [plots::read_params $path] $path} "*add up to*"

# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------
# 800 samples at 40 kHz put 2 kHz and 6 kHz on bins 40 and 120. A tone of
# 0.5 V over a 0.9 V offset with 5 mV at 6 kHz reads 0 dB at 2 kHz and
# exactly -40 dB at 6 kHz.

set pi [expr {acos(-1)}]
set values {}
for {set n 0} {$n < 800} {incr n} {
    set t [expr {$n / 40000.0}]
    lappend values [expr {0.9 + 0.5 * sin(2 * $pi * 2000 * $t) + 0.005 * cos(2 * $pi * 6000 * $t)}]
}
set rows [plots::spectrum $values 40000]
result spectrum_bins [expr {[llength $rows] == 401 && [near [lindex $rows end 0] 20000 1e-6]}] \
    "[llength $rows] rows up to [lindex $rows end 0] Hz"
set peak [lindex [lsort -real -decreasing -index 1 $rows] 0]
result spectrum_peak [expr {[near [lindex $peak 0] 2000 1e-6] && [near [lindex $peak 1] 0 1e-9]}] "peak $peak"
set harmonic [lindex $rows 120]
result spectrum_harmonic [expr {[near [lindex $harmonic 0] 6000 1e-6] && [near [lindex $harmonic 1] -40 0.01]}] \
    "6 kHz row $harmonic"
expect_error spectrum_short {plots::spectrum {1 2 3} 40000} "*32 samples at least*"
expect_error spectrum_flat {plots::spectrum [lrepeat 64 0.9] 40000} "*no signal*"

# ----------------------------------------------------------------------------
# Folders and labels
# ----------------------------------------------------------------------------

set corner [file join $scratch corner]
file mkdir [file join $corner blocks ramp_5]
file copy -force $typical [file join $corner model.params]
result blocks_folder [expr {[plots::blocks $corner] eq [file join $corner blocks]}] [plots::blocks $corner]
result label_from_file [expr {[plots::label "" $corner] eq "tt"}] [plots::label "" $corner]
result label_given [expr {[plots::label ss $corner] eq "ss"}] [plots::label ss $corner]
result corner_arguments [expr {[plots::corner_arguments {ss=/a/b c/d}] eq {{ss /a/b} {{} c/d}}}] \
    [plots::corner_arguments {ss=/a/b c/d}]
expect_error blocks_missing {plots::blocks [file join $scratch no_such]} "*no folder*"
expect_error blocks_empty {plots::blocks $scratch} "*holds no ramp runs*"

# ----------------------------------------------------------------------------
# Command lines
# ----------------------------------------------------------------------------
# Each script states its usage on bad arguments and fails on missing or
# garbled input before gnuplot runs.

proc run {script args} {
    global root
    set status [catch {exec tclsh [file join $root scripts $script] {*}$args 2>@1} output]
    set code [expr {$status ? [lindex $::errorCode 2] : 0}]
    return [list $code $output]
}

foreach {script arguments} {
    plot_delay.tcl    {}
    plot_ring.tcl     {out.png}
    plot_phases.tcl   {out.txt x}
    plot_spectrum.tcl {out.png}
} {
    lassign [run $script {*}$arguments] code output
    result usage_[file rootname $script] [expr {$code == 2 && [string match "usage: $script *" $output]}] \
        "status $code, output: $output"
}

set out [file join $scratch out.png]
lassign [run plot_ring.tcl $out [file join $scratch no_such]] code output
result ring_missing [expr {$code == 1 && [string match "*no parameter file*" $output]}] "status $code, output: $output"
lassign [run plot_phases.tcl $out [variant phases_garbled {{^phase  5 } "phase 5 0.3x"}]] code output
result phases_garbled [expr {$code == 1 && [string match "*is not a number*" $output]}] "status $code, output: $output"
lassign [run plot_delay.tcl $out $corner] code output
result delay_missing_log [expr {$code == 1 && [string match "*no ramp log*ramp_5*" $output]}] \
    "status $code, output: $output"

# A ramp log cut before its last measures
set handle [open [file join $corner blocks ramp_5 ramp.log] w]
puts $handle "tap_1 = 4.5e-01\ncross_up_1 = 1.0e-05"
close $handle
foreach slope {25 50} {
    file mkdir [file join $corner blocks ramp_$slope]
    file copy -force [file join $corner blocks ramp_5 ramp.log] [file join $corner blocks ramp_$slope ramp.log]
}
lassign [run plot_delay.tcl $out $corner] code output
result delay_garbled_log [expr {$code == 1 && [string match "*ramp_5*did not run*" $output]}] \
    "status $code, output: $output"
lassign [run plot_spectrum.tcl $out [file join $scratch no_such.list]] code output
result spectrum_missing [expr {$code == 1 && [string match "*no such event list*" $output]}] \
    "status $code, output: $output"
result no_picture [expr {![file exists $out]}] "$out was written"

finish plots
