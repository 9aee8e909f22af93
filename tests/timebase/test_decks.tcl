#!/usr/bin/env tclsh
# ============================================================================
# test_decks.tcl  measures of the ring and DAC decks on stand-in clocks
# ============================================================================

source [file join [file dirname [info script]] .. events harness.tcl]

set scratch [file join $root build tests decks]
file mkdir $scratch

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The .control block of a bench deck
proc control_of {deck} {
    set text [read_text [file join $::root benches $deck]]
    if {![regexp {(?s)\n(\.control\n.*?\n\.endc)\n} $text - block]} {
        error "no .control block in $deck"
    }
    return $block
}

# Runs a stand-in circuit under a bench's measures; returns the log
proc run_deck {name circuit control} {
    set path [file join $::scratch $name.sp]
    set handle [open $path w]
    puts $handle "* $name\n$circuit\n$control\n.end"
    close $handle
    catch {exec ngspice -b $path 2>@1} log
    return $log
}

proc figure {log name} {
    if {![regexp -line "^$name = (\\S+)\$" $log - value] || ![string is double -strict $value]} {
        return ""
    }
    return $value
}

proc near {value expected tolerance} {
    expr {$value ne "" && abs($value - $expected) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Ring deck
# ----------------------------------------------------------------------------
# A sine whose frequency is 5 MHz x (25 + code) / 25, 8 MHz at code 15,
# falls 0.5 % for 10 mV of supply and 0.2 % a degree: periods rise by about
# those amounts.
set ring_circuit {
vramp vramp 0 pwl(0 0 1u 1.8)
vtrim vdd vramp 0
btemp tsense 0 v = temper
rtemp tsense 0 1meg
een en 0 vdd 0 1
ed0 d0 0 vdd 0 0
ed1 d1 0 vdd 0 0
ed2 d2 0 vdd 0 0
ed3 d3 0 vdd 0 0
ed4 d4 0 vdd 0 0
ren en 0 1meg
rd0 d0 0 1meg
rd1 d1 0 1meg
rd2 d2 0 1meg
rd3 d3 0 1meg
rd4 d4 0 1meg
bcode code 0 v = (v(d0) + 2 * v(d1) + 4 * v(d2) + 8 * v(d3) + 16 * v(d4)) / max(v(vdd), 0.1)
rcode code 0 1meg
bfreq freq 0 v = 5e6 * (25 + v(code)) / 25 * (1 - 0.5 * (v(vdd) - 1.8)) * (1 - 0.002 * (temper - 27))
rfreq freq 0 1meg
bclk ring_clk 0 v = 0.9 + 0.9 * sin(2 * pi * v(freq) * time)
rclk ring_clk 0 1meg
.option klu
.save v(ring_clk) v(vdd) v(tsense)
}

set log [run_deck ring_known $ring_circuit [control_of ring.sp]]
result ring_cycles [near [figure $log cycles_code0] 25 1] "cycles_code0 [figure $log cycles_code0]"
result ring_freq0 [near [figure $log freq_code0_mhz] 5.0 0.01] "freq_code0_mhz [figure $log freq_code0_mhz]"
result ring_freq31 [near [figure $log freq_code31_mhz] 11.2 0.02] "freq_code31_mhz [figure $log freq_code31_mhz]"
result ring_margin0 [near [figure $log margin_code0_pct] 34.9 0.2] "margin_code0_pct [figure $log margin_code0_pct]"
result ring_margin31 [near [figure $log margin_code31_pct] 34.6 0.3] "margin_code31_pct [figure $log margin_code31_pct]"
result ring_code [near [figure $log code_8mhz] 15 0] "code_8mhz [figure $log code_8mhz]"
result ring_step [near [figure $log step_8mhz_pct] 2.564 0.02] "step_8mhz_pct [figure $log step_8mhz_pct]"
result ring_period [near [figure $log period_ns] 125.0 0.1] "period_ns [figure $log period_ns]"
result ring_step_error [near [figure $log period_step_error_pct] 0.0 0.02] "period_step_error_pct [figure $log period_step_error_pct]"
result ring_supply [near [figure $log supply_coeff_pct_10mv] 0.5 0.02] "supply_coeff_pct_10mv [figure $log supply_coeff_pct_10mv]"
result ring_temp [near [figure $log temp_coeff_pct_c] 0.2 0.01] "temp_coeff_pct_c [figure $log temp_coeff_pct_c]"
result ring_settled [near [figure $log settle_drift_pct] 0.0 0.02] "settle_drift_pct [figure $log settle_drift_pct]"

# A clock whose frequency rises 1 % a microsecond, f0 (1 + k t) with
# k = 1e4 /s: the measure window's two halves of 8 cycles (about 1 us each,
# centred near 5.56 and 6.56 us) differ in period by
# (1 + k 6.56u) / (1 + k 5.56u) - 1 = 0.95 %, the first half longer
set chirped [string map {{sin(2 * pi * v(freq) * time)} {sin(2 * pi * v(freq) * (time + 5e3 * time * time))}} $ring_circuit]
set log [run_deck ring_chirped $chirped [control_of ring.sp]]
result ring_drift [near [figure $log settle_drift_pct] 0.95 0.05] "settle_drift_pct [figure $log settle_drift_pct]"

# A stopped clock gives no figures
set stopped [string map {{v = 0.9 + 0.9 * sin(2 * pi * v(freq) * time)} {v = 0}} $ring_circuit]
set log [run_deck ring_stopped $stopped [control_of ring.sp]]
result ring_stopped [expr {[figure $log freq_code0_mhz] eq "" && [figure $log code_8mhz] eq ""
    && [figure $log settle_drift_pct] eq ""}] "figures from a stopped clock"

# ----------------------------------------------------------------------------
# DAC deck
# ----------------------------------------------------------------------------
# The bench's own code sources, and a clock of 5 MHz x (1 + 0.03 code) with
# one carry pulled down by 0.4 MHz. The least and the largest step are
# checked with the dip at either end of the carries.
set dac_text [read_text [file join $root benches dac.sp]]
if {![regexp {(?s)\n(vd0 .*?)\nren en_source} $dac_text - sources] || ![regexp {\nven en_source} $sources]} {
    error "no code sources in dac.sp"
}

proc dac_circuit {sources dip} {
    return [format {
.param vdd = 1.8
vdd vdd 0 1.8
%s
rd0 d0 0 1meg
rd1 d1 0 1meg
rd2 d2 0 1meg
rd3 d3 0 1meg
rd4 d4 0 1meg
ren en_source 0 1meg
bcode code 0 v = (v(d0) + 2 * v(d1) + 4 * v(d2) + 8 * v(d3) + 16 * v(d4)) / 1.8
rcode code 0 1meg
bclk ring_clk 0 v = 0.9 + 0.9 * sin(2 * pi * (5e6 * (1 + 0.03 * v(code)) - (abs(v(code) - %d) < 0.5 ? 0.4e6 : 0)) * time)
rclk ring_clk 0 1meg
.option klu
.save v(ring_clk) v(vdd)
} $sources $dip]
}

# dip at code 8: step 7-8 is (5.8 / 6.05 - 1), the largest step is 0-1
set log [run_deck dac_dip8 [dac_circuit $sources 8] [control_of dac.sp]]
result dac_min_dip8 [near [figure $log carry_step_min_pct] -4.132 0.02] "carry_step_min_pct [figure $log carry_step_min_pct]"
result dac_max_dip8 [near [figure $log carry_step_max_pct] 3.0 0.02] "carry_step_max_pct [figure $log carry_step_max_pct]"

# dip at code 1: step 0-1 is (5.75 / 5 - 1), step 1-2 the largest
set log [run_deck dac_dip1 [dac_circuit $sources 1] [control_of dac.sp]]
result dac_min_dip1 [near [figure $log carry_step_min_pct] -5.0 0.02] "carry_step_min_pct [figure $log carry_step_min_pct]"
result dac_max_dip1 [near [figure $log carry_step_max_pct] 11.58 0.05] "carry_step_max_pct [figure $log carry_step_max_pct]"

set log [run_deck dac_stopped [string map {{0.9 + 0.9 * sin} {0 * sin}} [dac_circuit $sources 8]] [control_of dac.sp]]
result dac_stopped [expr {[figure $log carry_step_min_pct] eq ""}] "figures from a stopped clock"

finish decks
