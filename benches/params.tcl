#!/usr/bin/env tclsh
# ============================================================================
# params.tcl  block runs that set the real-number model's parameters
# ============================================================================

source [file join [file dirname [info script]] cosim.tcl]
source [file join [file dirname [info script]] phases.tcl]
source [file join [file dirname [info script]] events.tcl]

namespace eval params {
    # Ramps through every level, in mV/us. The channel's input crosses its
    # levels at 25 to 38 mV/us, and the delay law is fitted from 25 mV/us
    # up: the nfet_01v8_lvt comparators' rising delay bends away from
    # d0 + k / S below it (21 ns off at 25 mV/us in a fit that took in the
    # 5 mV/us ramp, tt).
    variable slopes      {5 25 50}
    variable fit_from    25

    # Ramp ends at the middles of the outer bands, after a settle
    variable ramp_lo     0.375
    variable ramp_hi     1.425
    variable ramp_from   5e-6
    variable ramp_rest   5e-6
    variable ramp_lead   {10 0.01 1000 0.02}
    variable fast_slope  50

    # Short ring runs stop here, long enough for settle_after and 90 edges
    variable short_stop  25e-6

    # The ring's period is fitted over edges from settle_after the start,
    # where the bias has settled after the code change
    variable settle_after 10e-6

    # Hysteresis width for the model's re-arming only. The comp bench holds
    # every comparator between 1 and 2 mV, and the model's delays already
    # carry the trip points, so the value moves no time stamp.
    variable hysteresis_mv 1.4
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# The logic's outputs into the core through the kit's buffers, from
# logic-like edges: code_bits holds a source for each of d0 to d4
proc params::buffer_lines {code_bits en_source} {
    global env
    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set text [format {
* Logic outputs into the core through the kit's buffers
.include %s
ven logic_en 0 %s
} $cells $en_source]
    for {set bit 0} {$bit < 5} {incr bit} {
        append text [format "vd%d logic_d%d 0 %s\n" $bit $bit [lindex $code_bits $bit]]
    }
    foreach name {en d0 d1 d2 d3 d4} {
        append text "xbuffer_$name logic_$name vss vss vdd vdd $name sky130_fd_sc_hd__buf_2\n"
    }
    return $text
}

# Supplies, references, the ring's inputs at rest and the logic's loads
proc params::channel_lines {} {
    set text {
* Supplies, ladder references and bias input
vvdd vdd 0 {vdd}
vvss vss 0 0
vref_lo vref_lo 0 {vref_lo}
vref_hi vref_hi 0 {vref_hi}
ibias_in vdd ibias {ibias}
}
    append text [params::buffer_lines {0 0 0 0 0} 0]
    append text {
* Encoder outputs into the logic's pins
xload_level0 level0 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xload_level1 level1 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xload_level2 level2 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xload_dir    dir    vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xload_evt    evt    vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
}
    append text [cosim::core_loads]
    return $text
}

# Ring at one code from a stored code, with the logic under d_cosim as in
# the channel bench. The ring's period moves with the solver's time points
# (V1), and d_cosim's bridges add points: at code 13, tt, the ring read
# 0.10 % shorter with them than without, as in the channel.
proc params::ring_deck {settings image code stop data} {
    set vdd [dict get $settings vdd]
    set text [format {* wetick ring run for the model
.include %s
.include %s
%s
* Core, no event
vhold hold_source 0 0
rhold hold_source hold 2k
xcore en d0 d1 d2 d3 d4 ib_dac hold q1 q2 q3 q4 q5 q6 q7 ring_clk vdd vss wetick_core
vevt evt 0 0
vlevel0 level0 0 0
vlevel1 level1 0 0
vlevel2 level2 0 0
vdir dir 0 0
} [dict get $settings header] [dict get $settings netlist] [cosim::bias_lines]]
    append text [cosim::input_lines $settings 1 $code]
    append text [cosim::logic_lines $image $vdd]
    append text [format {
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk_ref en d0 d1 d2 d3 d4 ring_clk q1 q2 q3 q4 q5 q6 q7
tran 1n %g 0 2n
rusage totiter accept rejected time
wrdata %s v(clk_ref) v(en) v(d0) v(d1) v(d2) v(d3) v(d4) v(ring_clk) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc
.end
} $stop $data]
    return $text
}

# The DAC code that reached the core at the end of a ring run. Under a
# heavy load the Icarus shim has dropped one of several logic outputs that
# changed together, so a ring run at code 13 ran at code 4 while its log
# said 13 (failure note 6.5).
proc params::applied_code {data vdd} {
    set code 0
    for {set bit 0} {$bit < 5} {incr bit} {
        if {![dict exists $data d$bit]} {
            error "the ring run saved no d$bit"
        }
        set level [lindex [dict get $data d$bit] end]
        if {$level > 0.8 * $vdd} {
            incr code [expr {1 << $bit}]
        } elseif {$level >= 0.2 * $vdd} {
            error "d$bit ends at [format %.3f $level] V, neither low nor high"
        }
    }
    return $code
}

# The clk_ref edge at which the logic raised ring_en: the last rising
# crossing of clk_ref before the logic's ring start, in s
proc params::start_edge {data vdd start_ns} {
    set edges [phases::crossings [dict get $data time] [dict get $data clk_ref] [expr {$vdd / 2.0}] 1]
    set found ""
    foreach edge $edges {
        if {$edge <= $start_ns * 1e-9} { set found $edge }
    }
    if {$found eq "" || $start_ns * 1e-9 - $found > 5e-9} {
        error "no clk_ref edge just before the ring start at $start_ns ns"
    }
    return $found
}

# Input points of a ramp up and down through every level: the input moves
# at slope mV/us within lead of each level and at the fast slope between
# them, so a slow ramp costs little more than a fast one
proc params::ramp_points {slope vref_lo vref_hi} {
    variable ramp_lo
    variable ramp_hi
    variable ramp_from
    variable ramp_rest
    variable ramp_lead
    variable fast_slope
    set step [expr {($vref_hi - $vref_lo) / 8.0}]

    # Slow ramps cross less of the input during the comparator's delay, so
    # they need less lead: ramp_lead pairs a highest slope with its lead
    foreach {highest lead} $ramp_lead {
        if {$slope <= $highest} break
    }
    set t $ramp_from
    set v $ramp_lo
    set points [list 0 $v $t $v]
    set legs {}
    foreach level {1 2 3 4 5 6 7} {
        set tap [expr {$vref_lo + $level * $step}]
        lappend legs [expr {$tap - $lead}] $fast_slope [expr {$tap + $lead}] $slope
    }
    lappend legs $ramp_hi $fast_slope rest $ramp_rest
    foreach level {7 6 5 4 3 2 1} {
        set tap [expr {$vref_lo + $level * $step}]
        lappend legs [expr {$tap + $lead}] $fast_slope [expr {$tap - $lead}] $slope
    }
    lappend legs $ramp_lo $fast_slope rest $ramp_rest
    foreach {target rate} $legs {
        if {$target eq "rest"} {
            set t [expr {$t + $rate}]
        } else {
            set t [expr {$t + abs($target - $v) / ($rate * 1e3)}]
            set v $target
        }
        lappend points $t $v
    }
    return $points
}

# Ramps through every level at slope mV/us, ring stopped, with the
# channel's 2 ns largest step. A 10 ns step took a third of the time but
# put hit on the step's grid and evt into hit's own step at ff, so evt's
# delay read zero (failure note 6.3).
proc params::event_deck {settings slope} {
    variable ramp_from
    set vdd [dict get $settings vdd]
    set half [expr {$vdd / 2}]
    set points [params::ramp_points $slope [dict get $settings vref_lo] [dict get $settings vref_hi]]
    set stop [lindex $points end-1]

    # The fall starts where the input leaves the top
    set top ""
    foreach {t v} $points {
        if {$v == $::params::ramp_hi} { set top $t }
    }
    set text [format {* wetick event-path ramps for the model
.include %s
.include %s
.include %s

* Input ramp through 10 kOhm
vsignal source 0 pwl(%s)
rsource source vin 10k
xchannel vin vref_lo vref_hi ibias en d0 d1 d2 d3 d4 ring_clk q1 q2 q3 q4 q5 q6 q7
+ level0 level1 level2 dir evt vdd vss wetick_channel
} [dict get $settings header] [dict get $settings netlist] \
        [file join $::cosim::root spice channel.spice] \
        [join [lmap value $points {format %.6g $value}]]]
    append text [params::channel_lines]
    append text [format {
.option klu
.control
set num_threads=1
save vin evt xchannel.hit xchannel.l1 xchannel.l2 xchannel.l3 xchannel.l4 xchannel.l5 xchannel.l6 xchannel.l7
tran 1n %g 0 2n
rusage totiter accept rejected time
} $stop]

    # Each tap's voltage at rest, and per level and direction the input's
    # crossing, hit and evt. The ramp crosses every tap once each way, so
    # the first crossing after the ramp's start is the one.
    foreach level {1 2 3 4 5 6 7} {
        append text [format "meas tran tap_%d avg v(xchannel.l%d) from=1u to=%gu\n" \
            $level $level [expr {$ramp_from * 1e6 - 0.5}]]
    }
    foreach {name edge from} [list up rise $ramp_from down fall $top] {
        foreach level {1 2 3 4 5 6 7} {
            set suffix ${name}_$level
            append text [format {meas tran cross_%s when v(vin)=v(xchannel.l%d) %s=1 td=%g
meas tran hit_%s when v(xchannel.hit)=%g rise=1 td=$&cross_%s
meas tran evt_%s when v(evt)=%g rise=1 td=$&hit_%s
meas tran evt_end_%s when v(evt)=%g fall=1 td=$&evt_%s
} $suffix $level $edge $from $suffix $half $suffix $suffix $half $suffix $suffix $half $suffix]
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

# Least-squares line through points {x y}: returns {offset slope}
proc params::line {points} {
    set count [llength $points]
    if {$count < 2} {
        error "a line needs two points, got $count"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach point $points {
        lassign $point x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set cross 0.0
    set square 0.0
    foreach point $points {
        lassign $point x y
        set cross [expr {$cross + ($x - $mean_x) * ($y - $mean_y)}]
        set square [expr {$square + ($x - $mean_x) ** 2}]
    }
    if {$square == 0} {
        error "a line needs two different x values"
    }
    set slope [expr {$cross / $square}]
    return [list [expr {$mean_y - $slope * $mean_x}] $slope]
}

# Ring figures of one run: frequency, start edges and phase starts. The
# period and the anchor of the second edge come from a line through the
# rising edges after settle_after, because the bias still settles for a
# few microseconds after the code change, and the model's ring is that
# line from its second edge on. Phase i starts where the latch word first
# shows it (wetick_phase order): q1 leaves its stopped level for phase 0,
# q(i+1) for phase i, and q(i-6) returns for phase i from 7 on.
proc params::ring_read {data vdd en_at} {
    variable settle_after
    set times [dict get $data time]
    set half [expr {$vdd / 2.0}]
    set rises [phases::crossings $times [dict get $data ring_clk] $half 1]
    set rises [lmap t $rises {expr {$t > $en_at ? $t : [continue]}}]
    if {[llength $rises] < 2} {
        error "the ring made [llength $rises] edges after its start"
    }
    set points {}
    set index 0
    foreach t $rises {
        if {$t >= $en_at + $settle_after} { lappend points [list $index $t] }
        incr index
    }
    if {[llength $points] < 16} {
        error "only [llength $points] ring edges after settle"
    }
    lassign [params::line $points] anchor period
    if {$period <= 0} {
        error "the ring's period is not positive"
    }

    # Phase starts over the last whole period of the run, each taken near
    # its place in an even division of the period
    set first_rise [lindex $rises end-2]
    set next_rise  [lindex $rises end-1]
    set starts {}
    for {set phase 0} {$phase < 14} {incr phase} {
        set node [expr {$phase < 7 ? $phase + 1 : $phase - 6}]
        set stopped [expr {$node % 2}]
        set leaving [expr {$phase < 7}]
        set dir [expr {($stopped ^ !$leaving) ? -1 : 1}]
        set found ""
        foreach t [phases::crossings $times [dict get $data q$node] $half $dir] {
            set position [expr {($t - $first_rise) / $period - $phase / 14.0}]
            if {$position >= -0.5 && $position < 0.5} {
                set found $t
                break
            }
        }
        if {$found eq ""} {
            error "q$node made no [expr {$dir > 0 ? "rising" : "falling"}] edge in the last period"
        }
        lappend starts [expr {($found - $first_rise) / ($next_rise - $first_rise)}]
    }
    for {set phase 1} {$phase < 14} {incr phase} {
        if {[lindex $starts $phase] <= [lindex $starts $phase-1]} {
            error "phase $phase starts before phase [expr {$phase - 1}]"
        }
    }
    return [dict create freq_mhz [expr {1e-6 / $period}] period_ns [expr {$period * 1e9}] \
        first_ns [expr {([lindex $rises 0] - $en_at) * 1e9}] \
        second_ns [expr {($anchor + $period - $en_at) * 1e9}] \
        second_edge_ns [expr {([lindex $rises 1] - $en_at) * 1e9}] starts $starts]
}

# Event-path figures of one ramp: taps, and per level and direction the
# delay from the input crossing its tap to hit, and evt's delay and width
proc params::event_read {text} {
    set result [dict create]
    foreach level {1 2 3 4 5 6 7} {
        dict set result tap $level [cosim::measure $text tap_$level]
        foreach {name dir} {up 1 down 0} {
            set suffix ${name}_$level
            set cross [cosim::measure $text cross_$suffix]
            set hit [cosim::measure $text hit_$suffix]
            set evt [cosim::measure $text evt_$suffix]
            set evt_end [cosim::measure $text evt_end_$suffix]
            if {!($cross < $hit && $hit < $evt && $evt < $evt_end)} {
                error "level $level dir $dir: crossing, hit and evt out of order"
            }
            dict set result delay $level $dir [expr {($hit - $cross) * 1e9}]
            dict set result evt $level $dir [expr {($evt - $hit) * 1e9}]
            dict set result evt_width $level $dir [expr {($evt_end - $evt) * 1e9}]
        }
    }
    return $result
}

# Delay law d0 + k / S per level and direction from the ramps: a dict of
# slope to event_read result. The law is fitted over the ramps at or above
# fit_from mV/us and checked against every ramp. Returns level -> dir ->
# {d0_ns k} with k in ns mV/us, and the worst residual in ns.
proc params::fit {ramps {fit_from 0}} {
    foreach slope [dict keys $ramps] {
        if {!([string is double -strict $slope] && $slope > 0)} {
            error "slope $slope is not positive"
        }
    }
    set fitted [dict filter $ramps script {slope ramp} {expr {$slope >= $fit_from}}]
    if {[dict size $fitted] < 2} {
        error "the delay law needs ramps at two slopes at least"
    }
    set result [dict create]
    set residual 0.0
    foreach level {1 2 3 4 5 6 7} {
        foreach dir {1 0} {
            set points {}
            set checks {}
            dict for {slope ramp} $ramps {
                set point [list [expr {1.0 / $slope}] [dict get $ramp delay $level $dir]]
                lappend checks $point
                if {$slope >= $fit_from} { lappend points $point }
            }
            lassign [params::line $points] d0 k
            dict set result $level $dir [list $d0 $k]
            foreach point $checks {
                lassign $point x y
                set residual [expr {max($residual, abs($d0 + $k * $x - $y))}]
            }
        }
    }
    return [list $result $residual]
}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

# rings: code -> ring_read result; ramps: slope -> event_read result. The
# phase starts come from the run at phase_code.
proc params::text {corner rings ramps phase_code} {
    variable hysteresis_mv
    if {[dict size $rings] == 0} {
        error "no ring run"
    }
    variable fit_from
    lassign [params::fit $ramps $fit_from] law residual
    set first [lindex [dict values $ramps] 0]
    set lines [list "wetick_model_params 1" "corner $corner"]
    lappend lines [format "# delay law fitted at %s mV/us, worst residual %.1f ns at %s mV/us" \
        [join [lsort -real [lmap slope [dict keys $ramps] {expr {$slope >= $fit_from ? $slope : [continue]}}]] ", "] \
        $residual [join [lsort -real [dict keys $ramps]] ", "]]
    foreach level {1 2 3 4 5 6 7} {
        lappend lines [format "tap %d %.5f" $level [dict get $first tap $level]]
    }
    foreach level {1 2 3 4 5 6 7} {
        foreach dir {1 0} {
            lassign [dict get $law $level $dir] d0 k
            lappend lines [format "delay %d %d %.3f %.2f" $level $dir $d0 $k]
        }
    }
    foreach level {1 2 3 4 5 6 7} {
        lappend lines [format "hysteresis %d %.2f" $level $hysteresis_mv]
    }

    # evt from the ramp nearest the input's slopes, median over crossings
    set nearest [lindex [lsort -real -command {apply {{a b} {
        expr {abs($a - 30) < abs($b - 30) ? -1 : abs($a - 30) > abs($b - 30) ? 1 : 0}}}} \
        [dict keys $ramps]] 0]
    set ramp [dict get $ramps $nearest]
    set delays {}
    set widths {}
    foreach level {1 2 3 4 5 6 7} {
        foreach dir {1 0} {
            lappend delays [dict get $ramp evt $level $dir]
            lappend widths [dict get $ramp evt_width $level $dir]
        }
    }
    lappend lines [format "evt %.2f %.2f" [events::median $delays] [events::median $widths]]

    foreach code [lsort -integer [dict keys $rings]] {
        lappend lines [format "freq %d %.6f" $code [dict get $rings $code freq_mhz]]
    }
    foreach code [lsort -integer [dict keys $rings]] {
        lappend lines [format "start %d %.3f %.3f" $code [dict get $rings $code first_ns] \
            [dict get $rings $code second_ns]]
    }

    if {![dict exists $rings $phase_code]} {
        error "no ring run at code $phase_code for the phases"
    }
    set phase 0
    foreach start [dict get $rings $phase_code starts] {
        lappend lines [format "phase %d %.5f" $phase $start]
        incr phase
    }
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

namespace eval params {
    variable poll_ms 2000
}

# Runs decks, at most limit at a time, each in its own folder, where a
# deck's log is DECK.log. jobs is a list of {name deck}. A run that stalls
# in the Icarus shim starts again, up to cosim's attempts. Returns name ->
# log text.
proc params::batch {jobs limit} {
    variable poll_ms
    set waiting [lmap job $jobs {linsert $job end 1}]
    set running {}
    set done [dict create]
    set here [pwd]
    while {[llength $waiting] > 0 || [llength $running] > 0} {
        while {[llength $running] < $limit && [llength $waiting] > 0} {
            lassign [lindex $waiting 0] name deck attempt
            set waiting [lrange $waiting 1 end]
            set log [file rootname $deck].log
            cd [file dirname $deck]
            file delete -force logic.log
            lappend running [list $name $deck $attempt [cosim::start $deck $log $log.status.$attempt]]
            cd $here
        }
        after $poll_ms
        set still {}
        foreach entry $running {
            lassign $entry name deck attempt run
            set run [cosim::poll $run]
            set result [dict get $run result]
            if {$result eq "running"} {
                lappend still [list $name $deck $attempt $run]
                continue
            }
            if {$result eq "stalled"} {
                if {$attempt >= $::cosim::attempts} {
                    error "ngspice stalled $attempt times on $deck"
                }
                puts stderr "params: ngspice stalled on $deck (attempt $attempt)"
                lappend waiting [list $name $deck [expr {$attempt + 1}]]
                continue
            }
            set handle [open [dict get $run path]]
            set text [read $handle]
            close $handle
            if {$result ne "0"} {
                foreach other [concat $still $running] { catch {cosim::stop [lindex $other 3]} }
                error "ngspice failed on $deck with status $result\n[string range $text end-2000 end]"
            }
            cosim::check_log $text $deck
            dict set done $name $text
        }
        set running $still
    }
    return $done
}

# Block runs in folder: short ring runs at codes, a long one at long_code
# up to long_stop (s), and the ramps at slopes. Returns the parameter file's text,
# the readings and the runs' CPU time.
proc params::measure {settings folder codes long_code long_stop limit slopes} {
    variable short_stop
    set image [cosim::compile $folder]
    set jobs {}
    set data [dict create]
    foreach code [lsort -integer -unique [concat $codes $long_code]] {
        set stop [expr {$code == $long_code ? $long_stop : $short_stop}]
        set run [file join $folder ring_$code]
        file mkdir $run
        set path [file join $run ring.data]
        file delete -force $path
        cosim::write [file join $run ring.sp] \
            [params::ring_deck $settings [cosim::image_name $image $run] $code $stop $path]
        lappend jobs [list ring_$code [file join $run ring.sp]]
        dict set data $code $path
    }
    foreach slope $slopes {
        set run [file join $folder ramp_$slope]
        file mkdir $run
        cosim::write [file join $run ramp.sp] [params::event_deck $settings $slope]
        lappend jobs [list ramp_$slope [file join $run ramp.sp]]
    }

    # The long ring run and the slow ramp go first, since they take longest
    set slow [lindex [lsort -real $slopes] 0]
    set pattern "^(ring_$long_code|ramp_$slow) "
    set jobs [concat [lsearch -all -inline -regexp $jobs $pattern] \
        [lsearch -all -inline -not -regexp $jobs $pattern]]
    set logs [params::batch $jobs $limit]

    # Each ring run must have run its code; a run that lost a code bit in
    # the shim runs again, twice at most
    set vdd [dict get $settings vdd]
    set rings [dict create]
    set rerun_seconds 0.0
    for {set round 1} {1} {incr round} {
        set again {}
        dict for {code path} $data {
            if {[dict exists $rings $code]} continue
            set samples [phases::read_data $path]
            set applied [params::applied_code $samples $vdd]
            if {$applied != $code} {
                if {$round >= 3} {
                    error "the ring run for code $code ran code $applied $round times"
                }
                puts stderr "params: the ring run for code $code ran code $applied; it runs again"
                lappend again [list ring_$code [file join [file dirname $path] ring.sp]]
                continue
            }
            set log [cosim::read_log [file dirname $path]]
            if {![dict exists $log starts]} {
                error "the logic never started the ring at code $code"
            }
            lassign [lindex [dict get $log starts] end] start_ns start_code
            if {$start_code != $code} {
                error "the ring run for code $code started code $start_code"
            }
            set edge [params::start_edge $samples $vdd $start_ns]
            dict set rings $code [params::ring_read $samples $vdd $edge]
        }
        if {[llength $again] == 0} break
        set rerun [params::batch $again $limit]
        dict for {name text} $rerun {
            set rerun_seconds [expr {$rerun_seconds + [lindex [cosim::rusage [dict get $logs $name]] 0]}]
        }
        set logs [dict merge $logs $rerun]
    }

    set ramps [dict create]
    foreach slope $slopes {
        dict set ramps $slope [params::event_read [dict get $logs ramp_$slope]]
    }
    set seconds $rerun_seconds
    dict for {name text} $logs {
        set seconds [expr {$seconds + [lindex [cosim::rusage $text] 0]}]
    }
    return [dict create text [params::text [dict get $settings corner] $rings $ramps $long_code] \
        rings $rings ramps $ramps cpu_s $seconds]
}
