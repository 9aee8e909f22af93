#!/usr/bin/env tclsh
# ============================================================================
# test_recon.tcl  reconstruction filter, event list and SNDR tests
# ============================================================================

source [file join [file dirname [info script]] .. events harness.tcl]
source [file join $root recon recon.tcl]

set scratch [file join $root build tests recon]
file mkdir $scratch
set cases [file join $root tests cases]
set tone_list [file join $cases recon_tone.txt]
set offset_list [file join $cases recon_tone_offset.txt]
set pi [expr {acos(-1)}]

# The generator's tone: 0.9 - 0.6 cos(2 pi f t) with a period of
# 56000.618 stamps of 125/14 ns
set tone_hz [expr {14.0 * 2e6 * 128 / 32 / (56000 + (sqrt(5) - 1) / 2)}]
set tone_phase [expr {-$pi / 2}]

# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

set misses {}
set missed 0
set handle [open [file join $root tests known_misses.txt]]
foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line ne "" && [string index $line 0] ne "#"} { lappend misses [lindex $line 0] }
}
close $handle

proc check {name ok detail} {
    global misses missed
    if {!$ok && "recon_$name" in $misses} {
        incr missed
        puts "MISS $name (listed in tests/known_misses.txt): $detail"
    } else {
        result $name $ok $detail
    }
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Sine integral
# ----------------------------------------------------------------------------

# Si(1), Si(pi) and Si(10) are the tabulated values; Si(20) and Si(50) were
# computed to 15 digits by arbitrary-precision quadrature (mpmath 1.3)
foreach {x expected} [list 1.0 0.946083070367183 $pi 1.851937051982466 \
        10.0 1.658347594218874 20.0 1.548241701043440 50.0 1.551617072485936] {
    set value [recon::si $x]
    check si_[format %g $x] [near $value $expected 1e-9] "Si($x) = $value, expected $expected"
    set value [recon::si [expr {-$x}]]
    check si_minus_[format %g $x] [near $value [expr {-$expected}] 1e-9] "Si(-$x) = $value"
}
check si_infinity [near [recon::si Inf] [expr {$pi / 2}] 1e-15] "Si(inf) = [recon::si Inf]"
check si_large [near [recon::si 1e9] [expr {$pi / 2}] 1e-9] "Si(1e9) = [recon::si 1e9]"
check si_zero [expr {[recon::si 0.0] == 0.0}] "Si(0) = [recon::si 0.0]"

# The fast pieces against the continued fraction, across every boundary
set worst 0.0
set worst_x 0.0
for {set i 0} {$i <= 1200} {incr i} {
    set x [expr {4.1 + 0.0837 * $i}]
    set error [expr {abs([recon::si $x] - [recon::si_reference $x])}]
    if {$error > $worst} {
        set worst $error
        set worst_x $x
    }
}
foreach x {3.999999 4.0 4.000001 5.999999 6.000001 23.999999 24.0 24.000001} {
    set error [expr {abs([recon::si $x] - [recon::si_reference $x])}]
    if {$error > $worst} {
        set worst $error
        set worst_x $x
    }
}
check si_pieces [expr {$worst < 1e-10}] "largest difference $worst at x = $worst_x"
check si_reference_known [near [recon::si_reference 10.0] 1.658347594218874 1e-12] \
    "reference Si(10) = [recon::si_reference 10.0]"

# ----------------------------------------------------------------------------
# Record words and list writing
# ----------------------------------------------------------------------------

set fields [eventlist::decode [scan 00a5b9 %x]]
check decode_fields [expr {$fields eq {41 1 11 4 1}}] "00a5b9 decoded to $fields, expected 41 1 11 4 1"
check encode_word [expr {[format %06x [eventlist::encode 2321 4 1]] eq "00a5b9"}] \
    "stamp 2321 level 4 rising encoded to [format %06x [eventlist::encode 2321 4 1]]"

# Round trip across two wraps, one crossing on the stamp of its wrap record
set epoch [expr {(1 << 14) * 56}]
set written [list 100 1 1 [expr {$epoch - 1}] 2 1 $epoch 2 0 [expr {2 * $epoch + 5}] 1 0]
set path [file join $scratch round_trip.txt]
eventlist::write $path {fref_hz 2000000 window_cycles 32 code 13 count 128} $written \
    [expr {2 * $epoch + 9}]
if {[catch {eventlist::read $path} events]} {
    check round_trip 0 "read failed: $events"
} else {
    set read {}
    foreach {line stamp level dir} [dict get $events records] {
        if {$level != 0} { lappend read $stamp $level $dir }
    }
    set wraps [expr {([llength [dict get $events records]] - [llength $written] / 3 * 4) / 4}]
    check round_trip [expr {$read eq $written && $wraps == 2}] \
        "read back $read with $wraps wraps, wrote $written"
    check period [near [dict get $events period_s] 125e-9 1e-18] "period [dict get $events period_s]"
}

# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------
# One rising crossing of level 4 at 5 ms in a 10 ms list. Each output sample
# must equal 0.825 + 0.15 K(t - 5 ms), with K the step response of the 5 kHz
# sinc under a 6 ms 3-term Blackman-Harris window, here from Simpson's rule
# on 24000 panels.

proc windowed_sinc {u} {
    global pi
    set span 0.006
    set h [expr {$u == 0.0 ? 1e4 : sin(2.0 * $pi * 5000.0 * $u) / ($pi * $u)}]
    set w 0.0
    set m 0
    foreach a {0.4243801 0.4973406 0.0782793} {
        set w [expr {$w + $a * cos(2.0 * $pi * $m * $u / $span)}]
        incr m
    }
    return [expr {$h * $w}]
}

set panels 24000
set width [expr {0.006 / $panels}]
set cumulative {0.0}
set sum 0.0
for {set i 0} {$i < $panels} {incr i} {
    set a [expr {-0.003 + $i * $width}]
    set sum [expr {$sum + $width / 6.0 * ([windowed_sinc $a]
        + 4.0 * [windowed_sinc [expr {$a + $width / 2.0}]] + [windowed_sinc [expr {$a + $width}]])}]
    lappend cumulative $sum
}
set options [recon::options {}]
set holds [dict create first_band 3 times {0.005} bands {4} end 0.010]
lassign [recon::filter $holds $options] times values
set worst 0.0
foreach t $times y $values {
    set index [expr {round(($t - 0.005 + 0.003) / $width)}]
    if {$index < 0} { set index 0 }
    if {$index > $panels} { set index $panels }
    set expected [expr {0.825 + 0.15 * [lindex $cumulative $index] / $sum}]
    set worst [expr {max($worst, abs($y - $expected))}]
}
check step_response [expr {$worst < 1e-9}] "largest difference $worst V from the integrated kernel"
set index [expr {round((0.0055 - [lindex $times 0]) * 40000)}]
check step_late [near [lindex $values $index] 0.978 0.005] \
    "0.5 ms after the crossing the output is [lindex $values $index] V, expected about 0.978"

# Level voltages as parameters
set middles [recon::band_middles [recon::options {levels {0.46 0.61 0.76 0.91 1.06 1.21 1.36}}]]
check level_parameters [expr {[near [lindex $middles 0] 0.38 1e-12] && [near [lindex $middles 3] 0.835 1e-12]
    && [near [lindex $middles 7] 1.43 1e-12]}] "band middles $middles"

# ----------------------------------------------------------------------------
# Sine fit and band power
# ----------------------------------------------------------------------------

proc samples {components {count 800} {rate 40000.0}} {
    global pi
    set times {}
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {0.003 + $n / $rate}]
        set y 0.0
        foreach {frequency amplitude phase} $components {
            set y [expr {$y + $amplitude * sin(2.0 * $pi * $frequency * $t + $phase)}]
        }
        lappend times $t
        lappend values $y
    }
    return [list $times $values]
}

lassign [samples {0 0.7 1.5707963 1234.5 0.3 0.4}] times values
set fit [recon::fit $times $values 1230.0]
check fit_known [expr {[near [dict get $fit frequency] 1234.5 1e-7] && [near [dict get $fit amplitude] 0.3 1e-10]
    && [near [dict get $fit phase] 0.4 1e-8] && [near [dict get $fit offset] 0.7 1e-10]}] \
    "fit [dict remove $fit residual]"

# The larger of two tones wins in both orders
lassign [samples {1500.0 0.5 0 3000.0 0.2 0}] times values
set larger_first [recon::peak_frequency $values 40000.0 5000.0]
lassign [samples {1500.0 0.2 0 3000.0 0.5 0}] times values
set larger_second [recon::peak_frequency $values 40000.0 5000.0]
check peak_both_orders [expr {[near $larger_first 1500.0 30.0] && [near $larger_second 3000.0 30.0]}] \
    "peaks at $larger_first and $larger_second Hz, expected 1500 and 3000"

# A tone in the band counts a^2 / 2, one above it nothing
lassign [samples {2345.6 0.1 0.3}] times values
set inside [recon::band_power $values 40000.0 5000.0]
lassign [samples {8765.4 0.1 0.3}] times values
set outside [recon::band_power $values 40000.0 5000.0]
check band_power_inside [near $inside 0.005 1e-5] "in-band tone of 0.1 V reads $inside V2, expected 0.005"
check band_power_outside [expr {$outside < 0.005e-9}] "8.8 kHz tone of 0.1 V reads $outside V2 in a 5 kHz band"

# ----------------------------------------------------------------------------
# Expected bound
# ----------------------------------------------------------------------------
# The held waveform from the list's own crossings, read here without the
# reader under test, over 36 tone periods from 3 ms. Its Fourier
# coefficients are exact integrals of the held values, so the bins up to
# 5 kHz give the ideal band-limited waveform and its in-band error.

proc held_crossings {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regexp -line {^window_cycles (\S+)} $text - window
    regexp -line {^fref_hz (\S+)} $text - fref
    regexp -line {^count (\S+)} $text - count
    set step [expr {double($window) / $fref / $count / 14.0}]
    set epoch 0
    set times {}
    set bands {}
    set first {}
    foreach {- word} [regexp -all -line -inline {^record ([0-9a-f]{6})$} $text] {
        set word [scan $word %x]
        set level [expr {($word >> 1) & 7}]
        set dir [expr {$word & 1}]
        if {$level == 0} {
            incr epoch
            continue
        }
        set stamp [expr {$epoch * 917504 + ($word >> 10) * 56 + (($word >> 8) & 3) * 14 + (($word >> 4) & 15)}]
        if {$first eq ""} { set first [expr {$dir ? $level - 1 : $level}] }
        lappend times [expr {$stamp * $step}]
        lappend bands [expr {$dir ? $level : $level - 1}]
    }
    return [list $first $times $bands]
}

# Coefficients c_k (k = 0..last) over [start, start + length] as {re im}
proc held_coefficients {path start length last} {
    global pi
    lassign [held_crossings $path] band times bands
    set edges [list $start]
    set values {}
    foreach t $times next $bands {
        if {$t <= $start} {
            set band $next
            continue
        }
        if {$t >= $start + $length} break
        lappend values [expr {0.375 + 0.15 * $band}]
        lappend edges $t
        set band $next
    }
    lappend values [expr {0.375 + 0.15 * $band}]
    lappend edges [expr {$start + $length}]

    set sum 0.0
    foreach value $values a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        set sum [expr {$sum + $value * ($b - $a)}]
    }
    set coefficients [list [list [expr {$sum / $length}] 0.0]]
    for {set k 1} {$k <= $last} {incr k} {
        set omega [expr {2.0 * $pi * $k / $length}]
        set re 0.0
        set im 0.0
        foreach value $values a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
            set a [expr {$omega * ($a - $start)}]
            set b [expr {$omega * ($b - $start)}]
            set re [expr {$re + $value * (sin($b) - sin($a))}]
            set im [expr {$im + $value * (cos($b) - cos($a))}]
        }
        lappend coefficients [list [expr {$re / ($omega * $length)}] [expr {$im / ($omega * $length)}]]
    }
    return $coefficients
}

# {bound_db amplitude coefficients} of a list, 36 periods from 6 periods in
proc bound {path} {
    global tone_hz
    set start [expr {6.0 / $tone_hz}]
    set length [expr {36.0 / $tone_hz}]
    set last [expr {int(floor(5000.0 * $length))}]
    set coefficients [held_coefficients $path $start $length $last]
    set signal 0.0
    set error 0.0
    for {set k 1} {$k <= $last} {incr k} {
        lassign [lindex $coefficients $k] re im
        set power [expr {2.0 * ($re * $re + $im * $im)}]
        if {$k == 36} {
            set signal $power
        } else {
            set error [expr {$error + $power}]
        }
    }
    return [list [expr {10.0 * log10($signal / $error)}] [expr {sqrt(2.0 * $signal)}] $coefficients]
}

# Largest distance of the output samples from the ideal band-limited
# waveform of those coefficients
proc reference_distance {result coefficients} {
    global pi tone_hz
    set start [expr {6.0 / $tone_hz}]
    set length [expr {36.0 / $tone_hz}]
    set worst 0.0
    foreach t [dict get $result times] y [dict get $result values] {
        if {$t < $start || $t > $start + $length} continue
        set reference [lindex $coefficients 0 0]
        for {set k 1} {$k < [llength $coefficients]} {incr k} {
            lassign [lindex $coefficients $k] re im
            set angle [expr {2.0 * $pi * $k * ($t - $start) / $length}]
            set reference [expr {$reference + 2.0 * ($re * cos($angle) - $im * sin($angle))}]
        }
        set worst [expr {max($worst, abs($y - $reference))}]
    }
    return $worst
}

# Fundamental of the held staircase of a 0.6 V sine on the ideal levels:
# each step of 0.15 V at phase asin(l / 0.6) adds (2 / pi) 0.15 cos of it
set staircase 0.0
foreach level {-0.45 -0.30 -0.15 0.0 0.15 0.30 0.45} {
    set staircase [expr {$staircase + 2.0 / $pi * 0.15 * sqrt(1.0 - ($level / 0.6) ** 2)}]
}

# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------
# The reconstructed SNDR must lie within 1.5 dB of the bound. The windowed
# kernel passes part of the band's noise between 4.5 and 5.5 kHz and the
# residual's window blurs the band edge by 4 bins (220 Hz), which moves the
# figure by a few tenths of a dB; a filter that leaks or aliases loses more.

proc measure {path args} {
    set start [clock clicks -milliseconds]
    set result [recon::measure $path {*}$args]
    dict set result seconds [expr {([clock clicks -milliseconds] - $start) / 1000.0}]
    return $result
}

# Tone frequency, amplitude of the held staircase, phase and offset
proc known_answer {result} {
    global tone_phase staircase pi
    set faults {}
    set frequency [dict get $result tone_hz]
    if {abs($frequency / 2000.0 - 1.0) > 1e-3} { lappend faults "tone at $frequency Hz" }
    set amplitude [dict get $result amplitude_v]
    if {abs($amplitude / $staircase - 1.0) > 0.01} { lappend faults "amplitude $amplitude V" }
    set phase [expr {[dict get $result phase_rad] - $tone_phase}]
    set phase [expr {$phase - 2.0 * $pi * round($phase / (2.0 * $pi))}]
    if {abs($phase) > 0.01} { lappend faults "phase off by $phase rad" }
    if {abs([dict get $result offset_v] - 0.9) > 0.002} { lappend faults "offset [dict get $result offset_v] V" }
    return $faults
}

foreach {name path} [list tone $tone_list offset $offset_list] {
    if {[catch {measure $path} result]} {
        check ${name}_measure 0 "error: $result"
        continue
    }
    lassign [bound $path] bound_db amplitude coefficients
    set ${name}_bound $bound_db
    set sndr [dict get $result sndr_db]
    puts [format "%s: sndr_db %.2f, bound_db %.2f, tone %.4f Hz, amplitude %.6f V (held %.6f V),\
        %d samples, %.1f s" $name $sndr $bound_db [dict get $result tone_hz] \
        [dict get $result amplitude_v] $amplitude [dict get $result samples] [dict get $result seconds]]
    set distance [reference_distance $result $coefficients]
    puts [format "%s: largest distance from the ideal band-limited waveform %.2e V" $name $distance]
    check ${name}_sndr [near $sndr $bound_db 1.5] "SNDR $sndr dB against the bound $bound_db dB"
    check ${name}_frequency [near [dict get $result tone_hz] $tone_hz [expr {1e-6 * $tone_hz}]] \
        "tone at [dict get $result tone_hz] Hz, generated at $tone_hz Hz"
    check ${name}_held_amplitude [near [dict get $result amplitude_v] $amplitude [expr {1e-3 * $amplitude}]] \
        "amplitude [dict get $result amplitude_v] V, held waveform's fundamental $amplitude V"
    check ${name}_reference [expr {$distance < 1e-4}] "output $distance V from the ideal band-limited waveform"
    set $name $result
}
if {[info exists tone]} {
    check tone_bound [expr {$tone_bound > 90.0}] "bound $tone_bound dB"
    check known_answer [expr {[known_answer $tone] eq ""}] [join [known_answer $tone] ", "]
    check staircase_amplitude [near [dict get $tone amplitude_v] $staircase [expr {0.01 * $staircase}]] \
        "amplitude [dict get $tone amplitude_v] V, staircase fundamental $staircase V"
    check amplitude_input [near [dict get $tone amplitude_v] 0.6 0.006] \
        "amplitude [dict get $tone amplitude_v] V against the input's 0.6 V"
}
if {[info exists offset]} {
    check offset_bound [expr {$offset_bound > 50.0 && $offset_bound < 70.0}] \
        "bound $offset_bound dB, expected near 60 dB"
}

# ----------------------------------------------------------------------------
# Factor of 2 and sign
# ----------------------------------------------------------------------------
# Stamps doubled give a 1 kHz tone, and levels mirrored about 0.9 V with
# their directions swapped give the inverted tone. The known answer must
# reject both.

set events [eventlist::read $tone_list]
set header [dict get $events header]
set doubled {}
set inverted {}
foreach {line stamp level dir} [dict get $events records] {
    if {$level == 0} continue
    lappend doubled [expr {2 * $stamp}] $level $dir
    lappend inverted $stamp [expr {8 - $level}] [expr {1 - $dir}]
}
set doubled_path [file join $scratch doubled.txt]
set inverted_path [file join $scratch inverted.txt]
eventlist::write $doubled_path $header $doubled [expr {2 * [dict get $events end_stamp]}]
eventlist::write $inverted_path $header $inverted [dict get $events end_stamp]

if {[catch {measure $doubled_path -rate 20000} result]} {
    check doubled 0 "error: $result"
} else {
    puts [format "doubled: tone %.4f Hz, %.1f s" [dict get $result tone_hz] [dict get $result seconds]]
    check doubled [expr {[known_answer $result] ne "" && [near [dict get $result tone_hz] [expr {$tone_hz / 2}] 1.0]}] \
        "tone [dict get $result tone_hz] Hz, known answer faults: [known_answer $result]"
}
if {[catch {measure $inverted_path -rate 20000} result]} {
    check inverted 0 "error: $result"
} else {
    puts [format "inverted: phase %.4f rad, %.1f s" [dict get $result phase_rad] [dict get $result seconds]]
    check inverted [expr {[known_answer $result] ne "" && [near [dict get $result phase_rad] [expr {$pi / 2}] 0.01]}] \
        "phase [dict get $result phase_rad] rad, known answer faults: [known_answer $result]"
}

# ----------------------------------------------------------------------------
# Damaged lists
# ----------------------------------------------------------------------------

set handle [open $tone_list]
set good [split [string trimright [read $handle] \n] \n]
close $handle
set records {}
for {set i 0} {$i < [llength $good]} {incr i} {
    if {[string match "record *" [lindex $good $i]]} { lappend records $i }
}
set trailer_index [expr {[llength $good] - 1}]

proc variant {name lines} {
    global scratch
    set path [file join $scratch $name.txt]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# The list must fail in the reader or in the hold step, before filtering
proc expect_damage {name lines pattern} {
    set path [variant $name $lines]
    expect_error $name {recon::holds [eventlist::read $path]} $pattern
}

# Record line with its stamp moved by delta within its epoch
proc moved {line delta} {
    lassign [eventlist::decode [scan [lindex $line 1] %x]] coarse pre phase level dir
    set stamp [expr {$coarse * 56 + $pre * 14 + $phase + $delta}]
    return [format "record %06x" [eventlist::encode $stamp $level $dir]]
}

proc retrailer {lines records markers} {
    regexp {end_stamp (\d+)} [lindex $lines end] - end_stamp
    lset lines end "trailer records $records end_stamp $end_stamp markers $markers"
    return $lines
}

# Three crossings in a row, away from the wraps
set at [lindex $records 300]
set next [lindex $records 301]
set before [lindex $records 299]
foreach index [list $before $at $next] {
    if {[lindex [eventlist::decode [scan [lindex $good $index 1] %x]] 3] == 0} {
        error "line [expr {$index + 1}] of the tone list is not a crossing"
    }
}

# Time order
lassign [eventlist::decode [scan [lindex $good $at 1] %x]] c p f
lassign [eventlist::decode [scan [lindex $good $before 1] %x]] cb pb fb
set gap [expr {($c * 56 + $p * 14 + $f) - ($cb * 56 + $pb * 14 + $fb)}]
expect_damage out_of_order [lreplace $good $at $at [moved [lindex $good $at] [expr {-$gap - 20}]]] \
    "*line [expr {$at + 1}]:*records out of time order*"
expect_damage equal_stamps [lreplace $good $at $at [moved [lindex $good $at] [expr {-$gap}]]] \
    "*line [expr {$at + 1}]:*records out of time order*"
expect_damage swapped [lreplace $good $at $next [lindex $good $next] [lindex $good $at]] \
    "*line [expr {$at + 2}]:*records out of time order*"

# Truncation
expect_damage cut_on_record [lrange $good 0 $at] "*no trailer after * records: the list is truncated*"
expect_damage cut_inside_record [concat [lrange $good 0 $at] [list [string range [lindex $good $next] 0 9]]] \
    "*line [expr {$next + 1}]: record word '*' is not six hex digits*cut inside a record*"
expect_damage cut_inside_trailer [lreplace $good end end "trailer records 674 end_st"] \
    "*trailer * is not *cut inside the trailer*"

# Removed record, with its trailer as written and with the count put right
expect_damage removed_record [lreplace $good $at $at] "*trailer counts 674 records, the list holds 673*"
expect_damage removed_record_recounted [retrailer [lreplace $good $at $at] 673 0] "*line * crossing of level * needs band*"

# Lost-records marker, counted and not counted in the trailer
expect_damage marker [retrailer [linsert $good $next "record 000001"] 675 1] \
    "*line [expr {$next + 1}]: lost-records marker*"
expect_damage marker_uncounted [linsert $good $next "record 000001"] "*trailer counts 674 records, the list holds 675*"
expect_damage marker_miscounted [retrailer [linsert $good $next "record 000001"] 675 0] \
    "*trailer counts 0 lost-records markers, the list holds 1*"

# A crossing two bands away
lassign [eventlist::decode [scan [lindex $good $at 1] %x]] - - - level dir
set far [expr {$dir ? ($level <= 5 ? $level + 2 : $level - 2) : ($level >= 3 ? $level - 2 : $level + 2)}]
set word [expr {([scan [lindex $good $at 1] %x] & ~0xe) | ($far << 1)}]
expect_damage not_adjacent [lreplace $good $at $at [format "record %06x" $word]] \
    "*line [expr {$at + 1}]: * crossing of level $far needs band *"

# Trailer contents
expect_damage end_before_last [lreplace $good end end "trailer records 674 end_stamp 1000 markers 0"] \
    "*end stamp 1000 lies before the last record's stamp*"
expect_damage after_trailer [concat $good [list "record 000010"]] "*after the trailer*"

# Record fields
expect_damage phase_fourteen [lreplace $good $at $at [format "record %06x" \
    [expr {([scan [lindex $good $at 1] %x] & ~0xf0) | (14 << 4)}]]] "*phase 14, beyond 13*"
expect_damage wrap_stamp [linsert $good $next "record 000400"] "*wrap record 000400 has a nonzero stamp*"
expect_damage record_fields [lreplace $good $at $at "[lindex $good $at] 7"] "*not six hex digits*"

# Header
set format_line [lsearch -exact $good "wetick_events 1"]
expect_damage no_format_line [lreplace $good $format_line $format_line] "*expected 'wetick_events 1'*"
expect_damage wrong_version [lreplace $good $format_line $format_line "wetick_events 2"] "*expected 'wetick_events 1', found 'wetick_events 2'*"
set count_line [lsearch -glob $good "count *"]
expect_damage header_missing [lreplace $good $count_line $count_line] "*record before header key 'count'*"
expect_damage header_garbled [lreplace $good $count_line $count_line "count 12x8"] "*header key 'count' needs one number*"
expect_damage header_twice [linsert $good $count_line "count 128"] "*header key 'count' given twice*"
expect_damage header_late [linsert $good $next "count 128"] "*header key 'count' after the first record*"
expect_damage header_zero [lreplace $good $count_line $count_line "count 0"] "*'count' must be positive*"
set code_line [lsearch -glob $good "code *"]
expect_damage header_code [lreplace $good $code_line $code_line "code 13.5"] "*'code' must be a DAC code*"
expect_damage unknown_item [linsert $good $next "crossing 4 1 12.5"] "*unknown item 'crossing 4 1 12.5'*"

# Missing and garbled files
expect_error missing_file {eventlist::read [file join $scratch no_such_list.txt]} "*no such event list*"
expect_damage empty {} "*empty event list*"
set noise {}
expr {srand(7)}
for {set i 0} {$i < 2000} {incr i} { append noise [format %c [expr {int(rand() * 256)}]] }
set path [file join $scratch binary.txt]
set handle [open $path w]
fconfigure $handle -translation binary -encoding binary
puts -nonewline $handle $noise
close $handle
expect_error garbled_binary {eventlist::read $path} "*expected 'wetick_events 1'*"

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

set script [file join $root recon recon.tcl]
set status [catch {exec tclsh $script $tone_list --rate 20000 --tone 2000 2>@1} output]
set figures [dict create]
foreach {- name value} [regexp -all -line -inline {^(\w+) += (\S+)$} $output] {
    dict set figures $name $value
}
if {$status != 0 || ![dict exists $figures sndr_db] || ![dict exists $figures tone_hz]
        || ![dict exists $figures amplitude_v]} {
    check command_line 0 "status $status, output: $output"
} else {
    set library [recon::measure $tone_list -rate 20000]
    check command_line [expr {[near [dict get $figures sndr_db] [dict get $library sndr_db] 0.01]
        && [near [dict get $figures tone_hz] $tone_hz 0.01]}] "printed $figures"
}
set status [catch {exec tclsh $script [file join $scratch no_such_list.txt]} output]
check command_line_missing [expr {$status != 0 && [string match "*no such event list*" $output]}] \
    "status $status, output: $output"
set status [catch {exec tclsh $script [file join $scratch marker.txt]} output]
check command_line_marker [expr {$status != 0 && [string match "*lost-records marker*" $output]}] \
    "status $status, output: $output"

if {$missed > 0} { puts "recon listed misses: $missed" }
finish recon
