#!/usr/bin/env tclsh
# ============================================================================
# model.tcl  block runs, the model's search and a long tone rebuilt
# ============================================================================

source [file join [file dirname [info script]] params.tcl]
source [file join [file dirname [info script]] .. model model.tcl]
source [file join [file dirname [info script]] .. recon recon.tcl]

namespace eval model_bench {
    # Ring table for the model's search: the ends and three codes between,
    # linearly interpolated in between. The SNDR does not depend on the
    # ring's period, and the search row judges the table as it is.
    variable codes      {0 8 16 24 31}
    variable phase_code 16

    # Full-scale tone over 24 ms, started after the search
    variable tone_hz    2000.0
    variable offset_v   0.9
    variable amplitude  0.6
    variable start_ns   100000.0
    variable stop_ns    24100000.0

    # Comparator offsets drawn from a fixed seed, at the sigmas of the
    # offset bench at tt (4.39 mV for the pfet_01v8 pair and 3.18 mV for the
    # nfet_01v8_lvt pair, 30 samples, CI run of commit d30da66)
    variable seed       20261221
    variable sigma_p_mv 4.39
    variable sigma_n_mv 3.18

    # Block runs at a time: all eight at once, because the planted fault
    # reruns this bench at the end of a sign-off run, when cores are free
    variable limit      8
}

# Normal samples from a seeded linear congruential generator (Box-Muller),
# so the draw is the same on every machine and Tcl version
proc model_bench::offsets {seed sigma_p sigma_n} {
    set state $seed
    set uniform {}
    for {set index 0} {$index < 8} {incr index} {
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        lappend uniform [expr {($state + 0.5) / 2147483648.0}]
    }
    set result [dict create]
    set pi [expr {acos(-1)}]
    foreach level {1 2 3 4 5 6 7} {
        set u1 [lindex $uniform $level-1]
        set u2 [lindex $uniform $level]
        set normal [expr {sqrt(-2.0 * log($u1)) * cos(2.0 * $pi * $u2)}]
        set sigma [expr {$level <= 3 ? $sigma_p : $sigma_n}]
        dict set result $level [format %.3f [expr {$sigma * $normal}]]
    }
    return $result
}

# Largest distance of a tap from its ideal level, in mV
proc model_bench::tap_error_mv {taps vref_lo vref_hi} {
    if {[dict size $taps] != 7} {
        error "taps of [dict size $taps] levels, not 7"
    }
    set worst 0.0
    dict for {level tap} $taps {
        set ideal [expr {$vref_lo + $level * ($vref_hi - $vref_lo) / 8.0}]
        set worst [expr {max($worst, abs($tap - $ideal) * 1e3)}]
    }
    return $worst
}

# Model frequency at a code from the table of the parameter text, linear
# between measured codes
proc model_bench::table_mhz {text code} {
    set table [dict create]
    foreach {- table_code mhz} [regexp -all -line -inline {^freq (\d+) (\S+)$} $text] {
        dict set table $table_code $mhz
    }
    set codes [lsort -integer [dict keys $table]]
    if {[llength $codes] == 0} {
        error "no freq lines"
    }
    if {$code < [lindex $codes 0] || $code > [lindex $codes end]} {
        error "code $code lies outside the table"
    }
    if {[dict exists $table $code]} {
        return [dict get $table $code]
    }
    set below [lindex $codes 0]
    foreach known $codes {
        if {$known > $code} {
            set above $known
            break
        }
        set below $known
    }
    set low [dict get $table $below]
    set high [dict get $table $above]
    return [expr {$low + ($high - $low) * ($code - $below) / double($above - $below)}]
}

proc model_bench::main {} {
    variable codes
    variable phase_code
    variable limit
    set settings [cosim::settings]
    set folder [dict get $settings dir]
    cd $folder

    # Block runs
    set blocks [file join $folder blocks]
    file mkdir $blocks
    set measured [params::measure $settings $blocks $codes $phase_code \
        $params::short_stop $limit $params::slopes]
    set path [file join $folder model.params]
    cosim::write $path [dict get $measured text]
    set taps [dict get [lindex [dict values [dict get $measured ramps]] 0] tap]
    lassign [params::fit [dict get $measured ramps] $params::fit_from] - residual

    # Long tone on the model from its own search
    variable tone_hz
    variable offset_v
    variable amplitude
    variable start_ns
    variable stop_ns
    variable seed
    variable sigma_p_mv
    variable sigma_n_mv
    set image [model::compile [file join $folder image]]
    set offsets [model_bench::offsets $seed $sigma_p_mv $sigma_n_mv]
    set started [clock milliseconds]
    set run [model::run $image [file join $folder tone] [dict create params $path \
        stop_ns $stop_ns fref_hz [dict get $settings fref] cal_load 0 cal_code 0 \
        input [dict create offset_v $offset_v amplitude_v $amplitude freq_hz $tone_hz \
            start_ns $start_ns phase_deg 0] offsets $offsets]]
    set model_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set code [dict get $run code]
    set rebuilt [recon::measure [file join $folder tone events.list] -tone $tone_hz]

    puts "code = $code"
    puts "count = [dict get $run count]"
    puts [format "freq_mhz = %.4f" [model_bench::table_mhz [dict get $measured text] $code]]
    puts [format "sndr_db = %.2f" [dict get $rebuilt sndr_db]]
    puts [format "tap_error_mv = %.3f" [model_bench::tap_error_mv $taps \
        [dict get $settings vref_lo] [dict get $settings vref_hi]]]
    puts [format "law_residual_ns = %.1f" $residual]
    puts "records = [llength [dict get $run records]]"
    puts [format "block_cpu_s = %.1f" [dict get $measured cpu_s]]
    puts [format "model_s = %.1f" $model_seconds]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch model_bench::main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
