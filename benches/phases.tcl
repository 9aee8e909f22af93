#!/usr/bin/env tclsh
# ============================================================================
# phases.tcl  hold sweep over one ring period, 14 phase steps
# ============================================================================

source [file join [file dirname [info script]] cosim.tcl]

# 450 hits plan 1.6 periods, because a hit's shift of the ring varies
# with its phase and the probe's mean fell short of it by about a fifth of
# the planned advance (failure note 5.9)
namespace eval phases {
    variable base_units 25
    variable target     8e6
    variable settle     2.5e-6
    variable hits       450
    variable probe_hits 10
    variable hold_width 40e-9
    variable sample_at  20e-9
    variable sweep_from 2.6e-6
    variable probe_from 6.0e-6
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Core at one code; hold pulses every hold_period from first_hit when
# hits > 0, and the run goes on for 8 more periods. The data file holds
# time and every saved node.
proc phases::deck {settings code stop hits hold_period first_hit data} {
    variable hold_width
    set vdd [dict get $settings vdd]
    set text [format {* wetick phase sweep
.include %s
.include %s
%s
* en and hold through a source resistance, with 1 ns edges
ven en_source 0 pwl(0 0 200n 0 201n %g)
ren en_source en 1k
} [dict get $settings header] [dict get $settings netlist] [cosim::bias_lines] $vdd]
    if {$hits > 0} {
        set stop_hits [expr {$first_hit + ($hits + 8) * $hold_period}]
        append text [format "vhold hold_source 0 pulse(0 %g %g 1n 1n %g %g)\n" \
            $vdd $first_hit [expr {$hold_width - 1e-9}] $hold_period]
        set stop [expr {max($stop, $stop_hits)}]
    } else {
        append text "vhold hold_source 0 0\n"
    }
    append text "rhold hold_source hold 2k\n"
    for {set bit 0} {$bit < 5} {incr bit} {
        append text [format "vd%d d%d 0 %g\n" $bit $bit [expr {($code >> $bit) & 1 ? $vdd : 0}]]
    }
    append text {
xcore en d0 d1 d2 d3 d4 ib_dac hold q1 q2 q3 q4 q5 q6 q7 ring_clk vdd vss wetick_core
}
    append text [cosim::core_loads]
    append text {
* Same solver settings as the channel bench
.option klu
}
    append text [format {
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save en hold ring_clk q1 q2 q3 q4 q5 q6 q7
tran 1n %g 0 2n
rusage totiter accept rejected time
wrdata %s v(en) v(hold) v(ring_clk) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc
.end
} $stop $data]
    return $text
}

# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

# wrdata file with one time column and a header: dict of name to values
proc phases::read_data {path} {
    if {![file exists $path]} {
        error "no data file $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set names [lindex $lines 0]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        error "no header in $path"
    }
    # Tcl takes nan and inf as numbers, so the form is checked instead
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set width [llength $names]
    set columns [lrepeat $width {}]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != $width} {
            error "short line in $path: $line"
        }
        for {set index 0} {$index < $width} {incr index} {
            set value [lindex $line $index]
            if {![regexp $number $value]} {
                error "not a number in $path: $value"
            }
            lset columns $index end+1 $value
        }
    }
    if {[llength [lindex $columns 0]] < 2} {
        error "no data in $path"
    }
    set result [dict create]
    foreach name $names column $columns {
        regsub {^v\((.*)\)$} $name {\1} name
        dict set result $name $column
    }
    return $result
}

# Times where values cross level, rising (dir 1) or falling (dir -1),
# linearly interpolated
proc phases::crossings {times values level dir} {
    set result {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {($dir > 0 && $previous_v < $level && $v >= $level)
                || ($dir < 0 && $previous_v > $level && $v <= $level)} {
            lappend result [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# Value at time t, linearly interpolated
proc phases::sample {times values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $high]} {
        error "time $t is outside the run"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Phase index 0 to 13 of a latch word (q7 first), as the logic decodes it,
# or -1 for a word outside the 14 ring states. The stopped ring reads
# 1010101, phase 13; phase k has moved nodes 1 to k + 1, then phase 7 + k
# has them all moved back but k + 1 to 7.
proc phases::state {word} {
    if {![regexp {^[01]{7}$} $word]} {
        error "latch word '$word' is not 7 bits"
    }
    for {set index 0} {$index < 14} {incr index} {
        set expected ""
        for {set node 7} {$node >= 1} {incr node -1} {
            set bit [expr {$node % 2}]
            set k [expr {$node - 1}]
            set moved [expr {$index < 7 ? ($k <= $index) : ($k > $index - 7)}]
            append expected [expr {$bit ^ $moved}]
        }
        if {$word eq $expected} {
            return $index
        }
    }
    return -1
}

# Phase boundaries from hits: a list of {position state}, position a
# fraction of the period. Each boundary lies halfway between the last hit
# of one state and the first of the next; the states must follow each
# other in the decoder's order, and all 14 must be seen. Returns the
# boundaries, from the one into state 0, and the widest gap between hits.
proc phases::boundaries {hits} {
    set sorted [lsort -real -index 0 [lsearch -all -inline -not -index 1 $hits -1]]
    if {[llength $sorted] < 28} {
        error "only [llength $sorted] hits with a ring state"
    }
    set seen [lsort -unique -integer [lmap hit $sorted {lindex $hit 1}]]
    if {[llength $seen] != 14} {
        error "the hits saw [llength $seen] of the 14 states"
    }
    set count [llength $sorted]
    set bounds [lrepeat 14 {}]
    set gap 0.0
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $sorted $index] here state
        lassign [lindex $sorted [expr {($index + 1) % $count}]] there next
        if {$index == $count - 1} {
            set there [expr {$there + 1.0}]
        }
        set gap [expr {max($gap, $there - $here)}]
        if {$next == $state} continue
        if {$next != ($state + 1) % 14} {
            error "state $next follows state $state near position [format %.4f $here]"
        }
        if {[lindex $bounds $next] ne ""} {
            error "state $next starts twice"
        }
        set middle [expr {($here + $there) / 2.0}]
        lset bounds $next [expr {$middle - floor($middle)}]
    }
    return [list $bounds $gap]
}

# Index of the first of the last hits that span one period, from the
# positions of all hits in the order of time. The sweep covers more than a
# period, and where it overlaps itself its early and late passes can differ
# by tens of picoseconds, enough to put two states out of order, so only
# the late pass is kept.
proc phases::last_period {positions} {
    set span 0.0
    set later [lindex $positions end]
    for {set index [expr {[llength $positions] - 2}]} {$index >= 0} {incr index -1} {
        set position [lindex $positions $index]
        set advance [expr {$later - $position}]
        set span [expr {$span + $advance - round($advance)}]
        if {$span >= 1.0} {
            return [expr {$index + 1}]
        }
        set later $position
    }
    error "the hits span only [format %.3f $span] of a period"
}

# Steps between boundaries in units of a fourteenth of the period, step k
# being the time spent in state k
proc phases::steps {bounds} {
    if {[llength $bounds] != 14} {
        error "steps need 14 boundaries"
    }
    set result {}
    for {set state 0} {$state < 14} {incr state} {
        set start [lindex $bounds $state]
        set stop [lindex $bounds [expr {($state + 1) % 14}]]
        set width [expr {$stop - $start}]
        if {$width <= 0} {
            set width [expr {$width + 1.0}]
        }
        lappend result [expr {14.0 * $width}]
    }
    set total [expr [join $result +]]
    if {abs($total - 14.0) > 1e-6} {
        error "the steps add up to [format %.4f $total] of 14"
    }
    return $result
}

# Position of time t in the ring's period, a fraction from 0 to 1 after
# the ring_clk rise before it. A line fitted through the 14 rises around t
# stands in for the edges themselves, whose crossing times carry the time
# step's error (up to half a nanosecond at a 1 ns step).
proc phases::position {rises t} {
    set index [lsearch -real -sorted -bisect $rises $t]
    set first [expr {$index - 6}]
    set last [expr {$index + 7}]
    if {$index < 0 || $first < 0 || $last >= [llength $rises]} {
        error "time $t has too few ring_clk edges around it"
    }
    set count [expr {$last - $first + 1}]
    set sum_n 0.0
    set sum_t 0.0
    for {set n $first} {$n <= $last} {incr n} {
        set sum_n [expr {$sum_n + $n}]
        set sum_t [expr {$sum_t + [lindex $rises $n]}]
    }
    set mean_n [expr {$sum_n / $count}]
    set mean_t [expr {$sum_t / $count}]
    set cross 0.0
    set square 0.0
    for {set n $first} {$n <= $last} {incr n} {
        set cross [expr {$cross + ($n - $mean_n) * ([lindex $rises $n] - $mean_t)}]
        set square [expr {$square + ($n - $mean_n) ** 2}]
    }
    set period [expr {$cross / $square}]
    set phase [expr {($t - $mean_t) / $period + $mean_n - $index}]
    return [expr {$phase - floor($phase)}]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc phases::run {settings folder name code stop hits hold_period {first_hit 0}} {
    set data [file join $folder $name.data]
    set deck [file join $folder $name.sp]
    file delete -force $data
    cosim::write $deck [phases::deck $settings $code $stop $hits $hold_period $first_hit $data]
    set text [cosim::run $folder $deck]
    lassign [cosim::rusage $text] seconds steps
    puts [format "run %s: code %d, %d hits, %.1f s, %d steps" $name $code $hits $seconds $steps]
    return [phases::read_data $data]
}

# Steady period from 16 rising ring_clk edges after settle
proc phases::steady {rises} {
    variable settle
    set after [lmap t $rises {expr {$t > $settle ? $t : [continue]}}]
    if {[llength $after] < 17} {
        error "only [llength $after] ring_clk edges after [expr {$settle * 1e6}] us"
    }
    return [expr {([lindex $after 16] - [lindex $after 0]) / 16.0}]
}

proc phases::main {} {
    variable base_units
    variable target
    variable hits
    variable sample_at
    set settings [cosim::settings]
    set folder [dict get $settings dir]
    set half [expr {[dict get $settings vdd] / 2.0}]
    cd $folder

    # code nearest 8 MHz, from the DAC's unit counts and a run at code 16
    variable probe_from
    set data [phases::run $settings $folder probe 16 $probe_from 0 0]
    set probe [phases::steady [phases::crossings [dict get $data time] [dict get $data ring_clk] $half 1]]
    set code [expr {round(($base_units + 16) * $target * $probe) - $base_units}]
    set code [expr {min(31, max(0, $code))}]

    # steady period and start at that code, then a few hits a tenth of a
    # period apart for the ring's mean shift a hit
    variable probe_hits
    variable sweep_from
    set guess [expr {1.0 / $target}]
    set data [phases::run $settings $folder start $code 0 $probe_hits [expr {1.1 * $guess}] $probe_from]
    set times [dict get $data time]
    set rises [phases::crossings $times [dict get $data ring_clk] $half 1]
    set period [phases::steady [lmap t $rises {expr {$t < $probe_from ? $t : [continue]}}]]
    set en_rise [lindex [phases::crossings $times [dict get $data en] $half 1] 0]
    set after [lmap t $rises {expr {$t > $en_rise ? $t : [continue]}}]
    if {$en_rise eq "" || [llength $after] < 3} {
        error "no ring start after en"
    }
    lassign $after first second third
    set holds [lrange [phases::crossings $times [dict get $data hold] $half 1] 0 [expr {$probe_hits - 1}]]
    set during [lmap t $rises {expr {$t > [lindex $holds 0] && $t < [lindex $holds end] ? $t : [continue]}}]
    if {[llength $holds] < $probe_hits || [llength $during] < 3} {
        error "the probe hits did not run"
    }
    set elapsed [expr {[lindex $during end] - [lindex $during 0]}]
    set shift [expr {($elapsed - ([llength $during] - 1) * $period) / ($probe_hits - 1)}]

    # hold sweep: each hit lands about T/280 later in the ring's period
    # than the one before, whatever the hits themselves shift the ring
    set hold_period [expr {$period * (1.0 + 1.0 / 280) + max(0.0, $shift)}]
    set data [phases::run $settings $folder sweep $code 0 $hits $hold_period $sweep_from]
    set times [dict get $data time]
    set rises [phases::crossings $times [dict get $data ring_clk] $half 1]
    set holds [phases::crossings $times [dict get $data hold] $half 1]
    # the source goes on pulsing while the last fits get their edges
    if {[llength $holds] < $hits} {
        error "[llength $holds] hold pulses of $hits"
    }
    set holds [lrange $holds 0 [expr {$hits - 1}]]
    set positions [lmap hit $holds {phases::position $rises $hit}]
    set kept [phases::last_period $positions]
    set found {}
    set invalid 0
    set by_state [dict create]
    foreach hit [lrange $holds $kept end] position [lrange $positions $kept end] {
        set word ""
        foreach node {q7 q6 q5 q4 q3 q2 q1} {
            set level [phases::sample $times [dict get $data $node] [expr {$hit + $sample_at}]]
            append word [expr {$level > $half}]
        }
        set state [phases::state $word]
        if {$state < 0} {
            incr invalid
        }
        lappend found [list $position $state]

        # the period that holds the hit, against the steady one
        set next [lsearch -real -sorted -bisect $rises $hit]
        dict lappend by_state $state [expr {[lindex $rises [expr {$next + 1}]] - [lindex $rises $next] - $period}]
    }
    lassign [phases::boundaries $found] bounds gap
    set steps [phases::steps $bounds]
    set shortest [tcl::mathfunc::min {*}$steps]
    set longest [tcl::mathfunc::max {*}$steps]
    # mean shift from the whole hit stretch; the largest from the mean of
    # the periods whose hit fell in one state (about 20 of them)
    set during [lmap t $rises {expr {$t > [lindex $holds 0] && $t < [lindex $holds end] ? $t : [continue]}}]
    set mean_shift [expr {([lindex $during end] - [lindex $during 0]) / ([llength $during] - 1) - $period}]
    set max_shift -1.0
    dict for {state values} $by_state {
        if {$state < 0} continue
        set max_shift [expr {max($max_shift, [tcl::mathop::+ {*}$values] / double([llength $values]))}]
    }

    puts "code = $code"
    puts [format "period_ns = %.4f" [expr {$period * 1e9}]]
    puts [format "step_min_frac = %.4f" $shortest]
    puts [format "step_max_frac = %.4f" $longest]
    puts [format "step_min_ns = %.3f" [expr {$shortest * $period / 14 * 1e9}]]
    puts [format "step_max_ns = %.3f" [expr {$longest * $period / 14 * 1e9}]]
    puts [format "sweep_resolution_ns = %.3f" [expr {$gap * $period * 1e9}]]
    puts "invalid_words = $invalid"
    puts [format "hit_shift_mean_ns = %.4f" [expr {$mean_shift * 1e9}]]
    puts [format "hit_shift_max_ns = %.4f" [expr {$max_shift * 1e9}]]
    puts [format "start_delay_ns = %.3f" [expr {($first - $en_rise) * 1e9}]]
    puts [format "first_period_error_ns = %.3f" [expr {($second - $first - $period) * 1e9}]]
    puts [format "second_period_error_ns = %.3f" [expr {($third - $second - $period) * 1e9}]]
    puts "steps in T/14: [lmap step $steps {format %.3f $step}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch phases::main message]} {
        puts stderr "phases: $message"
        exit 1
    }
}
