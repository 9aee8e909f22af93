#!/usr/bin/env tclsh
# ============================================================================
# model_tone.tcl  the model bench's long tone from a parameter file
# ============================================================================

# Usage: model_tone.tcl PARAMS FOLDER
# Runs the model on PARAMS with the model bench's tone, search and seeded
# offsets, and writes FOLDER/events.list.

source [file join [file dirname [info script]] .. benches model.tcl]

namespace eval model_tone {
    # The channel's reference clock, Hz
    variable fref_hz 2000000
}

proc model_tone::main {arguments} {
    variable fref_hz
    if {[llength $arguments] != 2} {
        puts stderr "usage: model_tone.tcl PARAMS FOLDER"
        return 2
    }
    lassign $arguments params folder
    if {![file isfile $params]} {
        error "no parameter file $params"
    }
    set image [model::compile [file join $folder image]]
    set offsets [model_bench::offsets $model_bench::seed $model_bench::sigma_p_mv $model_bench::sigma_n_mv]
    set run [model::run $image $folder [dict create params $params \
        stop_ns $model_bench::stop_ns fref_hz $fref_hz cal_load 0 cal_code 0 \
        input [dict create offset_v $model_bench::offset_v amplitude_v $model_bench::amplitude \
            freq_hz $model_bench::tone_hz start_ns $model_bench::start_ns phase_deg 0] \
        offsets $offsets]]
    puts "code = [dict get $run code]"
    puts "records = [llength [dict get $run records]]"
    puts "wrote [file join $folder events.list]"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_tone::main $argv} status]} {
        puts stderr "model_tone: $status"
        exit 1
    }
    exit $status
}
