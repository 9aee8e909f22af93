#!/usr/bin/env tclsh
# ============================================================================
# recon.tcl  uniform reconstruction and SNDR of an event list
# ============================================================================

source [file join [file dirname [info script]] eventlist.tcl]
source [file join [file dirname [info script]] sine_integral.tcl]

namespace eval recon {
    # Ladder taps and ends (V), output rate (Hz), band (Hz, the kernel's
    # cutoff and the SNDR band), kernel length (s), tone (Hz, found if empty)
    variable defaults {
        levels {0.45 0.60 0.75 0.90 1.05 1.20 1.35}
        bottom 0.30
        top    1.50
        rate   40000
        band   5000
        span   0.006
        tone   {}
    }

    # Kernel window, 3-term Blackman-Harris centred on the kernel:
    # w(u) = a0 + a1 cos(2 pi u / span) + a2 cos(4 pi u / span)
    variable window {0.4243801 0.4973406 0.0782793}

    # Residual window for the band power, 4-term Blackman-Harris
    variable analysis_window {0.35875 0.48829 0.14128 0.01168}
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

proc recon::options {overrides} {
    variable defaults
    set options $defaults
    foreach {key value} $overrides {
        set key [string trimleft $key -]
        if {![dict exists $defaults $key]} {
            error "unknown option '$key' (known: [join [dict keys $defaults] {, }])"
        }
        dict set options $key $value
    }
    foreach key {bottom top rate band span} {
        set value [dict get $options $key]
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            error "option $key must be a positive number, not '$value'"
        }
    }
    set tone [dict get $options tone]
    if {$tone ne "" && (![string is double -strict $tone] || !($tone > 0 && $tone < Inf))} {
        error "option tone must be a positive frequency, not '$tone'"
    }
    set edges [list [dict get $options bottom] {*}[dict get $options levels] [dict get $options top]]
    if {[llength $edges] != 9} {
        error "seven levels are needed, not [llength [dict get $options levels]]"
    }
    for {set k 1} {$k < 9} {incr k} {
        if {![string is double -strict [lindex $edges $k]]
                || !([lindex $edges $k] > [lindex $edges $k-1])} {
            error "ladder ends and levels must rise: $edges"
        }
    }
    if {[dict get $options band] >= [dict get $options rate] / 2.0} {
        error "band [dict get $options band] Hz reaches the output Nyquist frequency"
    }
    return $options
}

# Middle of each of the 8 bands
proc recon::band_middles {options} {
    set edges [list [dict get $options bottom] {*}[dict get $options levels] [dict get $options top]]
    set middles {}
    for {set band 0} {$band < 8} {incr band} {
        lappend middles [expr {([lindex $edges $band] + [lindex $edges $band+1]) / 2.0}]
    }
    return $middles
}

# ----------------------------------------------------------------------------
# Holding
# ----------------------------------------------------------------------------

# Crossing times and the bands they enter, from the records of a list read
# by eventlist::read. The result is a dict: first_band (held from the time
# origin to the first crossing), times (s), bands and end (s).
proc recon::holds {events} {
    set path [dict get $events path]
    set step [expr {[dict get $events period_s] / 14.0}]
    set times {}
    set bands {}
    set band {}
    set first_band {}
    foreach {line stamp level dir} [dict get $events records] {
        if {$level == 0} {
            if {$dir == 1} {
                error "$path line $line: lost-records marker, so records are missing from the list"
            }
            continue
        }
        if {$band eq ""} {
            set band [expr {$dir ? $level - 1 : $level}]
            set first_band $band
        }
        if {$dir} {
            if {$band != $level - 1} {
                error "$path line $line: rising crossing of level $level needs band [expr {$level - 1}],\
                    but the input is in band $band"
            }
            set band $level
        } else {
            if {$band != $level} {
                error "$path line $line: falling crossing of level $level needs band $level,\
                    but the input is in band $band"
            }
            set band [expr {$level - 1}]
        }
        lappend times [expr {$stamp * $step}]
        lappend bands $band
    }
    if {$first_band eq ""} {
        error "$path: the list holds no crossing"
    }
    return [dict create first_band $first_band times $times bands $bands \
        end [expr {[dict get $events end_stamp] * $step}]]
}

# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------
# The kernel is k(u) = h(u) w(u) for |u| < span/2, with h the ideal low-pass
# 2 fc sinc(2 fc u) and w a cosine-sum window. Each cosine turns h into two
# ideal low-pass responses sin(alpha u) / (pi u) at fc +- m / span, so the
# integral of k over a hold interval is an exact sum of sine integrals, five
# of them for three window terms. With the 6 ms default the response is flat
# within 0.001 dB to 4.5 kHz, -6 dB at 5 kHz and below -90 dB from 5.5 kHz,
# which removes the 6 kHz third harmonic of a 2 kHz tone, and the output
# loses 3 ms at each end of the list.
#
# Adjacent hold intervals share their ends, so the sum is taken through the
# step response K(u), the integral of k from -span/2 to u:
#   y(t) = v0 + sum over crossings c within the span of dv(c) K(t - c)
# with v0 the value held at t - span/2 and dv(c) the step at c. K is scaled
# to 1 at span/2, for unit gain at DC.

# Cutoffs, weights and the sum of weight * Si(alpha span / 2)
proc recon::kernel {cutoff span} {
    variable window
    set pi [expr {acos(-1)}]
    set omega [expr {2.0 * $pi * $cutoff}]
    set shift [expr {2.0 * $pi / $span}]
    set alphas [list $omega]
    set weights [list [lindex $window 0]]
    for {set m 1} {$m < [llength $window]} {incr m} {
        lappend alphas [expr {$omega + $m * $shift}] [expr {$omega - $m * $shift}]
        lappend weights [expr {[lindex $window $m] / 2.0}] [expr {[lindex $window $m] / 2.0}]
    }
    set constant 0.0
    foreach alpha $alphas weight $weights {
        set constant [expr {$constant + $weight * [si [expr {$alpha * $span / 2.0}]]}]
    }
    return [list $alphas $weights $constant]
}

# Output samples at n / rate for every n whose kernel lies wholly inside the
# list, as {times values}
proc recon::filter {holds options} {
    set rate [dict get $options rate]
    set span [dict get $options span]
    set half [expr {$span / 2.0}]
    set middles [band_middles $options]
    lassign [kernel [dict get $options band] $span] alphas weights constant
    set scale [expr {0.5 / $constant}]

    set crossings [dict get $holds times]
    set values {}
    set steps {}
    set previous [lindex $middles [dict get $holds first_band]]
    foreach band [dict get $holds bands] {
        set value [lindex $middles $band]
        lappend values $value
        lappend steps [expr {$value - $previous}]
        set previous $value
    }
    set count [llength $crossings]

    set first [expr {int(ceil($half * $rate - 1e-6))}]
    set last [expr {int(floor(([dict get $holds end] - $half) * $rate + 1e-6))}]
    if {$last - $first < 32} {
        error "the list lasts [format %.3f [expr {[dict get $holds end] * 1e3}]] ms,\
            too short for the [format %.3f [expr {$span * 1e3}]] ms kernel and 32 output samples"
    }

    set out_times {}
    set out_values {}
    set low 0
    set high 0
    for {set n $first} {$n <= $last} {incr n} {
        set t [expr {double($n) / $rate}]
        set start [expr {$t - $half}]
        set stop [expr {$t + $half}]
        while {$low < $count && [lindex $crossings $low] <= $start} { incr low }
        if {$high < $low} { set high $low }
        while {$high < $count && [lindex $crossings $high] < $stop} { incr high }

        set y [expr {$low == 0 ? [lindex $middles [dict get $holds first_band]]
            : [lindex $values $low-1]}]
        for {set j $low} {$j < $high} {incr j} {
            set u [expr {$t - [lindex $crossings $j]}]
            set sum 0.0
            foreach alpha $alphas weight $weights {
                set sum [expr {$sum + $weight * [si [expr {$alpha * $u}]]}]
            }
            set y [expr {$y + [lindex $steps $j] * (0.5 + $scale * $sum)}]
        }
        lappend out_times $t
        lappend out_values $y
    }
    return [list $out_times $out_values]
}

# ----------------------------------------------------------------------------
# Sine fit
# ----------------------------------------------------------------------------

# Solves the square system a x = b by Gaussian elimination with pivoting
proc recon::solve {a b} {
    set n [llength $b]
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $a $row $col]) > abs([lindex $a $pivot $col])} { set pivot $row }
        }
        if {[lindex $a $pivot $col] == 0.0} {
            error "sine fit: singular system"
        }
        if {$pivot != $col} {
            set swap [lindex $a $col]
            lset a $col [lindex $a $pivot]
            lset a $pivot $swap
            set swap [lindex $b $col]
            lset b $col [lindex $b $pivot]
            lset b $pivot $swap
        }
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $a $row $col] / [lindex $a $col $col]}]
            for {set k $col} {$k < $n} {incr k} {
                lset a $row $k [expr {[lindex $a $row $k] - $factor * [lindex $a $col $k]}]
            }
            lset b $row [expr {[lindex $b $row] - $factor * [lindex $b $col]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $b $row]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $a $row $k] * [lindex $x $k]}]
        }
        lset x $row [expr {$sum / [lindex $a $row $row]}]
    }
    return $x
}

# Least squares on the given basis functions (a list of column lists)
proc recon::least_squares {columns values} {
    set n [llength $columns]
    set normal {}
    set right {}
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        for {set k 0} {$k < $n} {incr k} {
            set sum 0.0
            foreach p [lindex $columns $i] q [lindex $columns $k] {
                set sum [expr {$sum + $p * $q}]
            }
            lappend row $sum
        }
        lappend normal $row
        set sum 0.0
        foreach p [lindex $columns $i] value $values {
            set sum [expr {$sum + $p * $value}]
        }
        lappend right $sum
    }
    return [solve $normal $right]
}

# Four-parameter fit y = a cos(w t') + b sin(w t') + c, t' measured from the
# section's middle: three-parameter fits at the starting frequency, then
# Gauss-Newton steps on w until the step is below 1e-12 of w.
proc recon::fit {times values frequency} {
    set pi [expr {acos(-1)}]
    set middle [expr {([lindex $times 0] + [lindex $times end]) / 2.0}]
    set shifted {}
    foreach t $times { lappend shifted [expr {$t - $middle}] }
    set ones [lrepeat [llength $times] 1.0]
    set omega [expr {2.0 * $pi * $frequency}]

    set converged 0
    for {set iteration 0} {$iteration < 50} {incr iteration} {
        set cosines {}
        set sines {}
        foreach t $shifted {
            lappend cosines [expr {cos($omega * $t)}]
            lappend sines [expr {sin($omega * $t)}]
        }
        lassign [least_squares [list $cosines $sines $ones] $values] a b c
        set slopes {}
        foreach t $shifted cosine $cosines sine $sines {
            lappend slopes [expr {$t * ($b * $cosine - $a * $sine)}]
        }
        lassign [least_squares [list $cosines $sines $ones $slopes] $values] - - - step
        set omega [expr {$omega + $step}]
        if {$omega <= 0} {
            error "sine fit: frequency ran to [expr {$omega / 2.0 / $pi}] Hz"
        }
        if {abs($step) < 1e-12 * $omega} {
            set converged 1
            break
        }
    }
    if {!$converged} {
        error "sine fit: frequency did not settle in 50 steps"
    }

    set cosines {}
    set sines {}
    foreach t $shifted {
        lappend cosines [expr {cos($omega * $t)}]
        lappend sines [expr {sin($omega * $t)}]
    }
    lassign [least_squares [list $cosines $sines $ones] $values] a b c
    set residual {}
    foreach value $values cosine $cosines sine $sines {
        lappend residual [expr {$value - $a * $cosine - $b * $sine - $c}]
    }

    # Phase of offset + amplitude sin(2 pi f t + phase), t from the time origin
    set phase [expr {atan2($a, $b) - $omega * $middle}]
    set phase [expr {$phase - 2.0 * $pi * round($phase / (2.0 * $pi))}]
    return [dict create frequency [expr {$omega / 2.0 / $pi}] amplitude [expr {hypot($a, $b)}] \
        phase $phase offset $c residual $residual]
}

# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

# Squared DFT magnitudes of the windowed samples at bins 0..last
proc recon::spectrum {values last} {
    variable analysis_window
    set pi [expr {acos(-1)}]
    set n [llength $values]
    set windowed {}
    set energy 0.0
    for {set i 0} {$i < $n} {incr i} {
        set w 0.0
        set sign 1.0
        set m 0
        foreach a $analysis_window {
            set w [expr {$w + $sign * $a * cos(2.0 * $pi * $m * $i / $n)}]
            set sign [expr {-$sign}]
            incr m
        }
        lappend windowed [expr {$w * [lindex $values $i]}]
        set energy [expr {$energy + $w * $w}]
    }
    set powers {}
    for {set k 0} {$k <= $last} {incr k} {
        set step [expr {-2.0 * $pi * $k / $n}]
        set re 0.0
        set im 0.0
        set i 0
        foreach value $windowed {
            set re [expr {$re + $value * cos($step * $i)}]
            set im [expr {$im + $value * sin($step * $i)}]
            incr i
        }
        lappend powers [expr {$re * $re + $im * $im}]
    }
    return [list $powers $energy]
}

# Tone frequency from the largest bin in the band, with a parabolic
# interpolation on the log magnitudes of its neighbours
proc recon::peak_frequency {values rate band} {
    set n [llength $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $n}]
    set centred {}
    foreach value $values { lappend centred [expr {$value - $mean}] }
    set last [expr {int(floor($band * $n / $rate))}]
    lassign [spectrum $centred [expr {$last + 1}]] powers
    set best 1
    for {set k 2} {$k <= $last} {incr k} {
        if {[lindex $powers $k] > [lindex $powers $best]} { set best $k }
    }
    if {[lindex $powers $best] <= 0.0} {
        error "no tone in the band"
    }
    set left [expr {log(max([lindex $powers $best-1], 1e-300))}]
    set centre [expr {log([lindex $powers $best])}]
    set right [expr {log(max([lindex $powers $best+1], 1e-300))}]
    set curvature [expr {$left - 2.0 * $centre + $right}]
    set offset [expr {$curvature < 0 ? 0.5 * ($left - $right) / $curvature : 0.0}]
    return [expr {($best + $offset) * $rate / $n}]
}

# Power of the samples in 0..band: windowed DFT bins at or below the band
# edge, scaled by the window's energy so that white noise of variance s2
# reads s2 (2 K + 1) / N
proc recon::band_power {values rate band} {
    set n [llength $values]
    set last [expr {int(floor($band * $n / $rate))}]
    lassign [spectrum $values $last] powers energy
    set sum [lindex $powers 0]
    foreach power [lrange $powers 1 end] { set sum [expr {$sum + 2.0 * $power}] }
    return [expr {$sum / ($n * $energy)}]
}

# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

# Whole measurement of one event list, with options named as in the
# defaults (-rate 20000). The section is every output sample, from span/2
# after the time origin to span/2 before the end stamp. The SNDR is the
# fitted tone's power over the residual's power in 0 to band, the residual
# being the output less the fitted sine, read from its DFT under a 4-term
# Blackman-Harris window and summed over the bins at or below the band edge.
# The result is a dict of the figures below, the section's times and the
# output values.
proc recon::measure {path args} {
    set options [options $args]
    set events [eventlist::read $path]
    set holds [holds $events]
    lassign [filter $holds $options] times values

    set rate [dict get $options rate]
    set band [dict get $options band]
    set tone [dict get $options tone]
    if {$tone eq ""} {
        set tone [peak_frequency $values $rate $band]
    }
    set fit [fit $times $values $tone]
    set noise [band_power [dict get $fit residual] $rate $band]
    set signal [expr {[dict get $fit amplitude] ** 2 / 2.0}]
    if {$noise <= 0.0} {
        error "residual has no power in the band"
    }
    return [dict create \
        sndr_db     [expr {10.0 * log10($signal / $noise)}] \
        tone_hz     [dict get $fit frequency] \
        amplitude_v [dict get $fit amplitude] \
        phase_rad   [dict get $fit phase] \
        offset_v    [dict get $fit offset] \
        crossings   [llength [dict get $holds times]] \
        samples     [llength $values] \
        start_s     [lindex $times 0] \
        stop_s      [lindex $times end] \
        times       $times \
        values      $values]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc recon::main {arguments} {
    set usage "usage: tclsh recon.tcl EVENTS \[--rate HZ\] \[--band HZ\] \[--tone HZ\] \[--span S\]"
    if {[llength $arguments] < 1 || [llength $arguments] % 2 != 1} {
        puts stderr $usage
        return 2
    }
    set overrides {}
    foreach {key value} [lrange $arguments 1 end] {
        if {$key ni {--rate --band --tone --span}} {
            puts stderr "recon: unknown option '$key'\n$usage"
            return 2
        }
        lappend overrides $key $value
    }
    if {[catch {measure [lindex $arguments 0] {*}$overrides} result]} {
        puts stderr "recon: $result"
        return 1
    }
    puts [format "sndr_db     = %.2f" [dict get $result sndr_db]]
    puts [format "tone_hz     = %.4f" [dict get $result tone_hz]]
    puts [format "amplitude_v = %.6f" [dict get $result amplitude_v]]
    puts [format "offset_v    = %.6f" [dict get $result offset_v]]
    puts [format "phase_rad   = %.6f" [dict get $result phase_rad]]
    puts [format "crossings   = %d" [dict get $result crossings]]
    puts [format "samples     = %d" [dict get $result samples]]
    puts [format "start_ms    = %.3f" [expr {[dict get $result start_s] * 1e3}]]
    puts [format "stop_ms     = %.3f" [expr {[dict get $result stop_s] * 1e3}]]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [recon::main $argv]
}
