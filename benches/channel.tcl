#!/usr/bin/env tclsh
# ============================================================================
# channel.tcl  whole channel on one sine period from the calibrated code
# ============================================================================

source [file join [file dirname [info script]] cosim.tcl]
source [file join [file dirname [info script]] cal.tcl]
source [file join [file dirname [info script]] events.tcl]
source [file join [file dirname [info script]] params.tcl]
source [file join [file dirname [info script]] agreement.tcl]
source [file join [file dirname [info script]] .. model model.tcl]

namespace eval channel {
    # Sine from its minimum at 5 us, records checked up to 107 us
    variable sine_start_us 5.0
    variable stop_us       107.0

    # Calibrated codes of commit 5e74c17 (runs fast3_channel_tt and
    # final_cal). The channel starts at its corner's code while the search
    # runs, and starts again from the searched code if that differs, so a
    # stale entry costs time and never changes a result.
    variable expected_codes {tt 13 ss 7 ff 24}

    # The model is compared with the transistors at typical. Its block runs
    # go beside the search: the ring at the loaded code up to the last
    # crossing, and a sparse table of codes for the model's own search.
    variable model_corners {tt}
    variable model_codes   {0 4 8 12 16 20 24 28 31}
    variable model_stop    100e-6
    variable model_limit   2

    # The delay law is fitted from 25 mV/us up, so the 5 mV/us check ramp
    # runs in the model bench alone
    variable model_slopes  {25 50}
}

# Block runs and the model's parameter file at the loaded code
proc channel::model_params {settings folder code} {
    variable model_codes
    variable model_stop
    variable model_limit
    variable model_slopes
    set blocks [file join $folder model]
    file mkdir $blocks
    set measured [params::measure $settings $blocks $model_codes $code $model_stop $model_limit \
        $model_slopes]
    set path [file join $blocks model.params]
    cosim::write $path [dict get $measured text]
    dict set measured path $path
    dict set measured code $code
    return $measured
}

# The model on the channel's input from the loaded code, and its own
# search; prints the stamp agreement with the transistor records
proc channel::model_compare {settings folder measured search records period_ns} {
    set image [model::compile [file join $folder model image]]
    set code [dict get $measured code]
    set input [dict create offset_v 0.9 amplitude_v 0.6 freq_hz 10000.0 \
        start_ns [expr {$channel::sine_start_us * 1e3}] phase_deg -90]
    set count [dict get $search count_pass]
    if {abs([dict get $search count_fail] - 128) < abs($count - 128)} {
        set count [dict get $search count_fail]
    }
    set common [dict create params [dict get $measured path] fref_hz [dict get $settings fref] \
        input $input]
    set loaded [model::run $image [file join $folder model loaded] [dict merge $common \
        [dict create stop_ns [expr {$channel::stop_us * 1e3}] cal_load 1 cal_code $code count $count]]]
    set searched [model::run $image [file join $folder model search] [dict merge $common \
        [dict create stop_ns 100000.0 cal_load 0 cal_code 0]]]

    set compared [agreement::compare $records [dict get $loaded records] $period_ns]
    foreach line [dict get $compared lines] { puts "agreement $line" }
    puts "model_code = [dict get $searched code]"
    puts [format "model_period_ns = %.4f" [dict get $loaded period_ns]]
    puts "model_matched = [dict get $compared matched]"
    puts "model_unmatched = [dict get $compared unmatched]"
    if {[dict get $compared unmatched] > 0} {
        puts stderr "channel: the model's records do not pair with the transistors', so ts_error_ns is not given"
    } else {
        puts [format "ts_error_ns = %.1f" [dict get $compared worst_ns]]
    }
    puts [format "model_block_cpu_s = %.1f" [dict get $measured cpu_s]]
}

proc channel::deck {settings image code} {
    variable sine_start_us
    variable stop_us
    set vdd  [dict get $settings vdd]
    set half [expr {$vdd / 2}]
    set text [format {* wetick channel bench
.include %s
.include %s
.include %s

* Supplies, ladder references and bias input
vvdd vdd 0 {vdd}
vvss vss 0 0
vref_lo vref_lo 0 {vref_lo}
vref_hi vref_hi 0 {vref_hi}
ibias_in vdd ibias {ibias}

* Input: 10 kHz, 1.2 Vpp from its minimum, through 10 kOhm
vsignal source 0 sin(0.9 0.6 10k %gu 0 -90)
rsource source vin 10k

xchannel vin vref_lo vref_hi ibias en d0 d1 d2 d3 d4 ring_clk q1 q2 q3 q4 q5 q6 q7
+ level0 level1 level2 dir evt vdd vss wetick_channel

* Encoder outputs into the logic's pins
xload_level0 level0 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xload_level1 level1 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xload_level2 level2 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xload_dir    dir    vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xload_evt    evt    vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
} [dict get $settings header] [dict get $settings netlist] \
        [file join $::cosim::root spice channel.spice] \
        $sine_start_us]
    append text [cosim::input_lines $settings 1 $code]
    append text [cosim::logic_lines $image $vdd]

    # Every crossing of the input and each tap, power over the sine period
    set taps {}
    foreach level {1 2 3 4 5 6 7} { lappend taps $level xchannel.l$level }
    set measures [events::crossing_measures vin $taps]
    set from [format %gu $sine_start_us]
    set to   [format %gu [expr {$sine_start_us + 100.0}]]
    append text [format {
.control
set num_threads=1
save vin ring_clk en xchannel.l1 xchannel.l2 xchannel.l3 xchannel.l4 xchannel.l5 xchannel.l6 xchannel.l7
+ vvdd#branch vref_lo#branch vref_hi#branch
* A 2 ns largest step takes a third fewer iterations than 1 ns; the ring
* bench then reads the period up to 0.71 %% long against a converged run at
* the crossed corners (failure notes 5.10 and 5.11)
tran 1n %gu 0 2n
rusage totiter accept rejected time
%smeas tran t_start when v(en)=%g rise=1
meas tran t_first when v(ring_clk)=%g rise=1 td=$&t_start
meas tran t_last when v(ring_clk)=%g rise=701 td=$&t_start
meas tran i_vdd avg vvdd#branch from=%s to=%s
meas tran i_vref_lo avg vref_lo#branch from=%s to=%s
meas tran i_vref_hi avg vref_hi#branch from=%s to=%s
%s.endc
.end
} $stop_us $measures $half $half $half $from $to $from $to $from $to \
        [cosim::en_start_lines $half]]
    return $text
}

proc channel::main {} {
    set settings [cosim::settings]
    set folder [dict get $settings dir]
    set vdd [dict get $settings vdd]
    set image [cosim::compile $folder]
    cd $folder

    # Search on the core alone, and the channel from the expected code
    # beside it
    variable expected_codes
    file mkdir search
    set search_deck [file join $folder search cal.sp]
    cosim::write $search_deck [cal::deck $settings [cosim::image_name $image [file dirname $search_deck]] 95]
    set search_log [file join $folder search cal.log]
    set deck [file join $folder channel.sp]
    set channel_log [file join $folder channel.log]
    set corner [dict get $settings corner]
    set guess ""
    set early ""
    if {[dict exists $expected_codes $corner]} {
        set guess [dict get $expected_codes $corner]
        cosim::write $deck [channel::deck $settings [cosim::image_name $image $folder] $guess]
        set early [cosim::start $deck $channel_log $channel_log.status.1]
    }
    cd search
    try {
        set search_run [cosim::start $search_deck $search_log $search_log.status.1]
        variable model_corners
        set measured ""
        if {$corner in $model_corners && $guess ne ""} {
            set measured [channel::model_params $settings $folder $guess]
        }
        lassign [cosim::wait $search_run $early] search_run early
        set search_text [cosim::run [file join $folder search] $search_deck [dict get $search_run result]]
        set search [cosim::read_log [file join $folder search]]
        if {![dict exists $search cal_done]} {
            error "the search did not finish"
        }
        cosim::check_outputs $search [cosim::measure $search_text t_done] \
            [cosim::measure $search_text en_starts]
    } on error {message options} {
        if {$early ne ""} { cosim::stop $early }
        return -options $options $message
    }
    cd $folder
    set code [dict get $search code]
    lassign [cosim::rusage $search_text] search_seconds search_steps
    puts "code = $code"

    # Whole channel from that code
    if {$guess eq $code} {
        set early [lindex [cosim::wait $early] 0]
        set text [cosim::run $folder $deck [dict get $early result]]
    } else {
        if {$early ne ""} {
            puts stderr "channel: the search found code $code, not $guess; the channel starts again"
            cosim::stop $early
            after 500
            file delete -force [file join $folder logic.log]
        }
        cosim::write $deck [channel::deck $settings [cosim::image_name $image $folder] $code]
        set text [cosim::run $folder $deck]
    }
    puts "expected_code_used = [expr {$guess eq $code}]"
    set log [cosim::read_log $folder]
    cosim::check_outputs $log "" [cosim::measure $text en_starts]
    lassign [cosim::rusage $text] seconds steps

    set first [cosim::measure $text t_first]
    set last  [cosim::measure $text t_last]
    set period_ns [expr {($last - $first) / 700.0 * 1e9}]
    set lines [list [format "period_ns %.6f" $period_ns] \
        [format "first_edge_ns %.3f" [expr {$first * 1e9}]]]
    lappend lines {*}[events::crossings_read $text {1 2 3 4 5 6 7}]
    foreach record [dict get $log records] {
        lappend lines "record [lindex $record 0] [lindex $record 1]"
    }
    cosim::write [file join $folder events.txt] [join $lines \n]

    set result [events::check [events::read [file join $folder events.txt]]]
    foreach line [dict get $result report] { puts "event $line" }

    set power [cosim::power_uw [list $vdd [cosim::measure $text i_vdd] \
        [dict get $settings vref_lo] [cosim::measure $text i_vref_lo] \
        [dict get $settings vref_hi] [cosim::measure $text i_vref_hi]]]

    puts "crossings_correct = [dict get $result correct]"
    puts "crossings_wrong = [dict get $result wrong]"
    puts [format "worst_delay_ns = %.1f" [dict get $result worst_delay_ns]]
    puts [format "worst_deviation_ns = %.1f" [dict get $result worst_deviation_ns]]
    puts [format "power_uw = %.2f" $power]
    puts [format "period_ns = %.4f" $period_ns]
    puts [format "cpu_s = %.1f" $seconds]
    puts "steps = $steps"
    puts [format "search_cpu_s = %.1f" $search_seconds]
    puts "search_steps = $search_steps"
    puts [format "reversal_ps = %.1f" [expr {max([cosim::reversal_ps $search_text], [cosim::reversal_ps $text])}]]

    # Model against the transistors
    if {$corner in $model_corners} {
        if {$measured eq "" || [dict get $measured code] != $code} {
            set measured [channel::model_params $settings $folder $code]
        }
        channel::model_compare $settings $folder $measured $search [dict get $log records] $period_ns
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch channel::main message]} {
        puts stderr "channel: $message"
        exit 1
    }
}
