# ============================================================================
# cosim.tcl  shared steps of the benches that run the logic in ngspice
# ============================================================================

namespace eval cosim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

# The corner's settings from signoff; a missing one stops the bench
proc cosim::settings {} {
    global env
    set result [dict create]
    foreach {key name} {
        dir SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST
        corner SIGNOFF_CORNER vdd SIGNOFF_VDD ibias SIGNOFF_IBIAS fref SIGNOFF_FREF
        vref_lo SIGNOFF_VREF_LO vref_hi SIGNOFF_VREF_HI
    } {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
        dict set result $key $env($name)
    }
    foreach key {vdd ibias fref vref_lo vref_hi} {
        if {![string is double -strict [dict get $result $key]]} {
            error "$key is not a number: [dict get $result $key]"
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

proc cosim::compile {folder} {
    variable root
    set image [file join $folder wetick_cosim.vvp]
    exec iverilog -g2012 -o $image [file join $root benches wetick_cosim.sv] \
        {*}[lsort [glob [file join $root rtl *.sv]]] 2>@1
    return $image
}

# The logic image as ngspice must name it. ngspice lowercases the model
# line that carries the image's path, so the path is given relative to the
# folder ngspice runs in (the image's own folder or one below it), and the
# image's name is lowercase.
proc cosim::image_name {image folder} {
    set image  [file normalize $image]
    set folder [file normalize $folder]
    set name   [file tail $image]
    if {$name ne [string tolower $name]} {
        error "logic image name '$name' is not lowercase"
    }
    if {[file dirname $image] eq $folder} {
        return $name
    }
    if {[file dirname $image] eq [file dirname $folder]} {
        return ../$name
    }
    error "logic image $image is not in $folder or the folder above it"
}

# Bridges and the logic instance. The logic's pins are bench nodes named
# as in wetick_cosim.sv; analog nodes load the circuit's outputs with the
# logic's pin and wire capacitance.
proc cosim::logic_lines {image vdd} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file readable $cells]} {
        error "no standard-cell netlist at $cells"
    }

    # One threshold at mid-supply. Between two thresholds the bridge gives
    # x, and Verilog takes 0 to x and x to 1 as two rising edges.
    set low  [expr {0.5 * $vdd}]
    set high [expr {0.5 * $vdd}]
    return [string map [list @IMAGE@ $image @LOW@ $low @HIGH@ $high @VDD@ $vdd @CELLS@ $cells] {
* Logic under d_cosim
* XSPICE devices cut trtol from 7 to 1, which triples the time points of
* the ring. It is set back to ngspice's default, as in the benches without
* XSPICE; the ring period then reads 0.7 % long against trtol 1.
.option xtrtol=7 klu
.model logic_model d_cosim simulation="ivlng" sim_args=["@IMAGE@"] delay=1e-10
.model to_logic adc_bridge(in_low=@LOW@ in_high=@HIGH@ rise_delay=1e-10 fall_delay=1e-10)
.model from_logic dac_bridge(out_low=0 out_high=@VDD@ out_undef=0 t_rise=2e-10 t_fall=2e-10)
ain [clk_ref rst_n cal_load cal4 cal3 cal2 cal1 cal0 ring_clk q7 q6 q5 q4 q3 q2 q1 evt level2 level1 level0 dir]
+ [d_clk_ref d_rst_n d_cal_load d_cal4 d_cal3 d_cal2 d_cal1 d_cal0 d_ring_clk d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1
+ d_evt d_level2 d_level1 d_level0 d_dir] to_logic
alogic [d_clk_ref d_rst_n d_cal_load d_cal4 d_cal3 d_cal2 d_cal1 d_cal0 d_ring_clk d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1
+ d_evt d_level2 d_level1 d_level0 d_dir] [d_en d_d4 d_d3 d_d2 d_d1 d_d0 d_cal_done] logic_model
aout [d_en d_d4 d_d3 d_d2 d_d1 d_d0 d_cal_done] [logic_en logic_d4 logic_d3 logic_d2 logic_d1 logic_d0 cal_done]
+ from_logic

* Logic outputs into the core through the kit's output buffers
.include @CELLS@
xbuffer_en logic_en vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xbuffer_d0 logic_d0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xbuffer_d1 logic_d1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xbuffer_d2 logic_d2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xbuffer_d3 logic_d3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xbuffer_d4 logic_d4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
}][cosim::core_loads]
}

# Supplies, the bias input and its cell, for the benches of the core
proc cosim::bias_lines {} {
    return {
* Supplies and bias input
vvdd vdd 0 {vdd}
vvss vss 0 0
ibias_in vdd ibias {ibias}
xbias ibias ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_c6 ib_c7 ib_p1 ib_p2 ib_p3 ib_p4 ib_p5 ib_p6 ib_p7 ib_dac
+ vdd vss bias
}
}

# The logic's pin and wire loads on the core's outputs
proc cosim::core_loads {} {
    return {
* Logic pin and wire loads
xload_clk ring_clk vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xload_q1  q1 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xload_q2  q2 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xload_q3  q3 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xload_q4  q4 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xload_q5  q5 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xload_q6  q6 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xload_q7  q7 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
}
}

# Control lines that count the rising edges of en, so the logic's ring
# starts can be checked against the circuit
proc cosim::en_start_lines {threshold} {
    return [format {let en_high = v(en) gt %g
let points = length(en_high)
let en_starts = nint(mean((en_high[1,points-1] - en_high[0,points-2]) gt 0) * (points - 1))
echo "en_starts = $&en_starts"
} $threshold]
}

# Reference clock, reset and the stored code inputs
proc cosim::input_lines {settings load code} {
    set vdd    [dict get $settings vdd]
    set period [expr {1.0 / [dict get $settings fref]}]
    set lines [format {
* Reference clock, reset and stored code
vclk_ref clk_ref 0 pulse(0 %g %g 1n 1n %g %g)
vrst_n rst_n 0 pwl(0 0 1u 0 1.001u %g)
vcal_load cal_load 0 %g
} $vdd [expr {$period / 2}] [expr {$period / 2 - 1e-9}] $period $vdd [expr {$load ? $vdd : 0}]]
    for {set index 0} {$index < 5} {incr index} {
        append lines [format "vcal%d cal%d 0 %g\n" $index $index [expr {($code >> $index) & 1 ? $vdd : 0}]]
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# ngspice's Icarus shim can deadlock at a hand-over between its two
# threads, which leaves ngspice asleep with no CPU time spent. A run whose
# CPU time stops for stall_polls polls in a row is killed and started
# again, at most attempts times in all.
namespace eval cosim {
    variable attempts   3
    variable stall_polls 12
    variable poll_ms    5000
}

proc cosim::cpu_ticks {pid} {
    if {[catch {open /proc/$pid/stat} handle]} {
        return -1
    }
    set fields [split [lindex [split [read $handle] )] end] " "]
    close $handle
    # utime and stime are fields 14 and 15, the 12th and 13th after ")"
    return [expr {[lindex $fields 12] + [lindex $fields 13]}]
}

# Latest simulated time in us from the logic's progress lines, or ""
proc cosim::progress_us {folder} {
    set path [file join $folder logic.log]
    if {[catch {open $path} handle]} {
        return ""
    }
    set text [read $handle]
    close $handle
    set latest ""
    foreach {- time} [regexp -all -line -inline {^time (\S+)$} $text] {
        if {[string is double -strict $time]} { set latest [expr {$time / 1000.0}] }
    }
    return $latest
}

# Starts ngspice on a deck in the background; returns the run's state
proc cosim::start {deck path status_path} {
    file delete -force $status_path
    set pid [exec sh -c {ngspice -b "$1" > "$2" 2>&1; echo $? > "$3"} sh $deck $path $status_path &]
    return [dict create deck $deck path $path status $status_path pid $pid \
        last -2 still 0 shown "" result running]
}

# One look at a run: its state with result "running", "stalled" or the
# exit status of ngspice
proc cosim::poll {run} {
    variable stall_polls
    set path [dict get $run path]
    set status_path [dict get $run status]
    if {[file exists $status_path]} {
        after 200
        set handle [open $status_path]
        dict set run result [string trim [read $handle]]
        close $handle
        return $run
    }
    set now [cosim::progress_us [file dirname $path]]
    if {$now ne "" && $now ne [dict get $run shown]} {
        puts stderr [format "cosim: %s at %.0f us" [file tail [dict get $run deck]] $now]
        dict set run shown $now
    }
    set pid [dict get $run pid]
    set child [cosim::child $pid]
    set ticks [expr {$child eq "" ? -1 : [cosim::cpu_ticks $child]}]
    if {$ticks >= 0 && $ticks == [dict get $run last]} {
        dict incr run still
    } else {
        dict set run still 0
    }
    dict set run last $ticks
    if {[dict get $run still] >= $stall_polls} {
        # The shell goes first, so it never writes a status for this run
        catch {exec kill -KILL $pid}
        catch {exec kill -KILL $child}
        dict set run result stalled
        return $run
    }
    dict set run result running
    return $run
}

# The ngspice process under a run's shell, or ""
proc cosim::child {pid} {
    if {[catch {exec pgrep -P $pid -x ngspice} child]} {
        return ""
    }
    return $child
}

# Stops a run whose result is no longer wanted
proc cosim::stop {run} {
    set pid [dict get $run pid]
    set child [cosim::child $pid]
    catch {exec kill -KILL $pid}
    if {$child ne ""} { catch {exec kill -KILL $child} }
}

# Polls a run until it ends, and a second run beside it (or "") while that
# one still runs; returns both runs' states
proc cosim::wait {run {beside ""}} {
    variable poll_ms
    while {1} {
        set run [cosim::poll $run]
        if {$beside ne "" && [dict get $beside result] eq "running"} {
            set beside [cosim::poll $beside]
        }
        if {[dict get $run result] ne "running"} {
            return [list $run $beside]
        }
        after $poll_ms
    }
}

proc cosim::run_once {deck path status_path} {
    set run [lindex [cosim::wait [cosim::start $deck $path $status_path]] 0]
    return [dict get $run result]
}

# Runs a deck to its end and returns its log. A run already made by
# cosim::start and cosim::poll passes its result as the first attempt.
proc cosim::run {folder deck {first ""}} {
    variable attempts
    set path [file join $folder [file rootname [file tail $deck]].log]
    set status_path $path.status
    for {set attempt 1} {$attempt <= $attempts} {incr attempt} {
        if {$attempt == 1 && $first ne ""} {
            set code $first
        } else {
            set code [cosim::run_once $deck $path $status_path.$attempt]
        }
        if {$code ne "stalled"} break
        puts stderr "cosim: ngspice stalled on $deck (attempt $attempt of $attempts)"
        file delete -force [file join [file dirname $deck] logic.log]
    }
    if {$code eq "stalled"} {
        error "ngspice stalled $attempts times on $deck"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {$code ne "0"} {
        error "ngspice failed on $deck with status $code\n[string range $text end-2000 end]"
    }
    cosim::check_log $text $deck
    return $text
}

# ----------------------------------------------------------------------------
# Log faults and the shim's time reversals
# ----------------------------------------------------------------------------

# The Icarus shim reports a time reversal when ngspice rejects a time point
# after the logic has already run up to it, and then goes on from the later
# logic time. Every logic input passes an adc_bridge with a 0.1 ns delay, so
# an input edge found at or after the earlier time is due after the later
# one as long as the reversal is shorter than that delay: no input reaches
# the logic late and no two input edges change order. The fastest logic
# clock (ring_clk, under 20 MHz at code 31 at every corner) has a half
# period above 25 ns, far beyond the bound. A longer reversal could deliver
# an input late, so it fails the run. Output edges lost at a reversal are
# caught by cosim::check_outputs.
namespace eval cosim {
    variable reversal_limit 1.0e-10
}

# Fails on any fault line in an ngspice log; returns the lengths in s of
# the time reversals that stay inside the limit
proc cosim::check_log {text {deck "the deck"}} {
    variable reversal_limit
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set reversals {}
    foreach line [split $text \n] {
        if {[regexp {^Error: time reversal} $line]} {
            if {![regexp "^Error: time reversal \\(($number)->($number)\\) in Icarus Shim VPI!\$" \
                    $line - logic_time spice_time]} {
                error "ngspice reported a fault in $deck: $line"
            }
            set length [expr {$logic_time - $spice_time}]
            if {$length <= 0 || $length >= $reversal_limit} {
                error "ngspice reported a fault in $deck: $line\
                    ([format %.3g $length] s against a limit of $reversal_limit s)"
            }
            lappend reversals $length
            continue
        }
        foreach pattern {{^Error} {failed!$} {^ERROR} {simulation interrupted}} {
            if {[regexp -nocase $pattern $line]} {
                error "ngspice reported a fault in $deck: $line"
            }
        }
    }
    return $reversals
}

# Longest accepted reversal in ps, 0 for none
proc cosim::reversal_ps {text} {
    set longest 0.0
    foreach length [cosim::check_log $text] {
        if {$length > $longest} { set longest $length }
    }
    return [expr {$longest * 1e12}]
}

# A measure printed as "name = value"; a missing one stops the bench
proc cosim::measure {text name} {
    # Tcl takes nan and inf as numbers, so the form is checked instead
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text - value] || ![regexp $number $value]} {
        error "measure $name did not run"
    }
    return $value
}

# Power delivered by the sources, in uW, from pairs of source voltage and
# average current into the source's positive node (ngspice's sign)
proc cosim::power_uw {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "power needs voltage and current pairs"
    }
    set total 0.0
    foreach {volts amps} $pairs {
        if {![string is double -strict $volts] || ![string is double -strict $amps]} {
            error "power: '$volts' or '$amps' is not a number"
        }
        set total [expr {$total - $volts * $amps}]
    }
    return [expr {$total * 1e6}]
}

# Frequency in MHz from the times of two rising edges cycles apart
proc cosim::frequency_mhz {first last cycles} {
    if {$last <= $first || $cycles <= 0} {
        error "frequency: edges at $first and $last s for $cycles cycles"
    }
    return [expr {$cycles / ($last - $first) / 1e6}]
}

proc cosim::rusage {text} {
    if {![regexp -line {^Total analysis time \(seconds\) = (\S+)} $text - seconds]
            || ![regexp -line {^Accepted timepoints = (\d+)} $text - steps]} {
        error "no run statistics in the ngspice log"
    }
    return [list $seconds $steps]
}

# The logic's log: reset release, calibration result and records
proc cosim::read_log {folder} {
    set path [file join $folder logic.log]
    if {![file exists $path]} {
        error "the logic wrote no log"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set result [dict create records {}]
    foreach line $lines {
        if {[regexp {^reset_release (\S+)$} $line - time]} {
            dict set result reset_release $time
        } elseif {[regexp {^cal_done (\S+) code (\d+) count_pass (\d+) count_fail (\d+)$} $line - time code pass fail]} {
            dict set result cal_done $time
            dict set result code $code
            dict set result count_pass $pass
            dict set result count_fail $fail
        } elseif {[regexp {^record (\S+) ([0-9a-f]{6})$} $line - time word]} {
            dict lappend result records [list $time $word]
        } elseif {[regexp {^ring_start (\S+) code (\d+)$} $line - time code]} {
            dict lappend result starts [list $time $code]
        } elseif {[regexp {^time (\S+)$} $line - time]} {
            dict set result time $time
        } elseif {$line ne "" && ![regexp {^evt } $line]} {
            error "unknown line in the logic's log: $line"
        }
    }
    return $result
}

# The logic's output edges against the circuit's: every ring start in the
# log must reach the core's en, and cal_done must reach the circuit within
# 1 ns of the log's time. A lost or late output edge fails the bench.
proc cosim::check_outputs {log done_s en_starts} {
    set starts [expr {[dict exists $log starts] ? [llength [dict get $log starts]] : 0}]
    if {$en_starts != $starts} {
        error "the log has $starts ring starts but en rose $en_starts times"
    }
    if {[dict exists $log cal_done] && $done_s ne ""} {
        set skew [expr {$done_s * 1e9 - [dict get $log cal_done]}]
        if {$skew < 0 || $skew > 1.0} {
            error [format "cal_done reached the circuit %.3f ns after the log's time" $skew]
        }
    }
}

proc cosim::write {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}
