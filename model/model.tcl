# ============================================================================
# model.tcl  compile and run the real-number model, write its event list
# ============================================================================

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Sample spacing of the input sine near a threshold. Linear
    # interpolation between samples misses a crossing of a 0.6 V, 10 kHz
    # sine by under 1 ps at 5 ns.
    variable step_ns 5.0

    # Reference cycles of a calibration window (wetick_cal's WINDOW)
    variable window_cycles 32

    # Stamps in one coarse-counter epoch
    variable epoch_stamps [expr {16384 * 56}]
}

# ----------------------------------------------------------------------------
# Compile
# ----------------------------------------------------------------------------

proc model::compile {folder} {
    variable root
    file mkdir $folder
    set image [file join [file normalize $folder] wetick_model.vvp]
    set sources [concat [lsort [glob [file join $root model *.sv]]] \
        [lsort [glob [file join $root rtl *.sv]]]]
    if {[catch {exec iverilog -g2012 -s wetick_model_run -o $image {*}$sources 2>@1} message]} {
        error "model: compile failed\n$message"
    }
    return $image
}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

proc model::number {settings key} {
    if {![dict exists $settings $key]} {
        error "model: setting $key is missing"
    }
    set value [dict get $settings $key]
    if {![string is double -strict $value]} {
        error "model: setting $key is not a number: $value"
    }
    return $value
}

# Plusargs of one run
proc model::arguments {settings} {
    variable step_ns
    set params [dict get $settings params]
    if {![file readable $params]} {
        error "model: no parameter file at $params"
    }
    set load [model::number $settings cal_load]
    set code [model::number $settings cal_code]
    if {$load ni {0 1} || ![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "model: cal_load must be 0 or 1 and cal_code 0 to 31"
    }
    set step [expr {[dict exists $settings step_ns] ? [model::number $settings step_ns] : $step_ns}]
    lappend arguments +params=[file normalize $params] \
        +stop_ns=[model::number $settings stop_ns] +fref_hz=[model::number $settings fref_hz] \
        +step_ns=$step +cal_load=$load +cal_code=$code

    if {![dict exists $settings input]} {
        error "model: setting input is missing"
    }
    set input [dict get $settings input]
    foreach key {offset_v amplitude_v freq_hz start_ns phase_deg} {
        lappend arguments +$key=[model::number $input $key]
    }

    if {[dict exists $settings offsets]} {
        dict for {level value} [dict get $settings offsets] {
            if {$level ni {1 2 3 4 5 6 7} || ![string is double -strict $value]} {
                error "model: offset '$level' '$value' is not a level 1 to 7 and a number in mV"
            }
            lappend arguments +offset$level=$value
        }
    }
    return $arguments
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

proc model::run {image folder settings} {
    foreach key {params stop_ns fref_hz cal_load cal_code input} {
        if {![dict exists $settings $key]} {
            error "model: setting $key is missing"
        }
    }
    set arguments [model::arguments $settings]
    if {![file exists $image]} {
        error "model: no image at $image"
    }
    file mkdir $folder
    set here [pwd]
    cd $folder
    set status [catch {exec vvp -n [file normalize $image] {*}$arguments 2>@1} output]
    cd $here
    model::save [file join $folder model.log] $output
    if {$status} {
        error "model: the run failed\n[string range $output end-2000 end]"
    }

    set result [model::parse $output]
    set result [model::count $result $settings]
    model::write_events [file join $folder events.list] $result [model::number $settings fref_hz]
    return $result
}

# The run's output lines; any other line fails
proc model::parse {output} {
    set number {[-+]?[0-9]+(?:\.[0-9]*)?}
    set starts {}
    set records {}
    set hits {}
    set finished 0
    set result [dict create]
    foreach line [split $output \n] {
        if {$line eq ""} continue
        if {[regexp "^reset_release ($number)\$" $line - time]} {
            dict set result reset_ns $time
        } elseif {[regexp "^ring_start ($number) code (\\d+) period ($number)\$" $line - time code period]} {
            lappend starts [dict create time $time code $code period $period first ""]
        } elseif {[regexp "^first_edge ($number)\$" $line - time]} {
            if {[llength $starts] == 0} {
                error "model: a ring edge before any ring start"
            }
            set last [lindex $starts end]
            if {[dict get $last first] eq ""} {
                dict set last first $time
                lset starts end $last
            }
        } elseif {[regexp "^cal_done ($number) code (\\d+) count_pass (\\d+) count_fail (\\d+) code_pass (\\d+)\$" \
                $line - time code pass fail pass_code]} {
            dict set result cal_done_ns $time
            dict set result code $code
            dict set result count_pass $pass
            dict set result count_fail $fail
            dict set result code_pass $pass_code
        } elseif {[regexp "^hit ($number) level (\\d) dir (\\d)\$" $line - time level dir]} {
            lappend hits [list $time $level $dir]
        } elseif {[regexp {^record ([0-9.]+) ([0-9a-f]{6})$} $line - time word]} {
            lappend records [list $time $word]
        } elseif {[regexp "^end ($number) stamp (-?\\d+)\$" $line - time stamp]} {
            dict set result end_ns $time
            dict set result end_stamp $stamp
        } elseif {[regexp {^\S+:\d+: \$finish called at \d+ \(1fs\)$} $line]} {
            set finished 1
        } else {
            error "model: unknown line in the run's output: $line"
        }
    }
    if {!$finished || ![dict exists $result end_ns]} {
        error "model: the run did not reach its stop time"
    }
    if {![dict exists $result cal_done_ns]} {
        error "model: the logic never finished its search"
    }
    if {[llength $starts] == 0} {
        error "model: the ring never started"
    }

    # The time base runs from the last ring start
    set final [lindex $starts end]
    if {[dict get $final code] != [dict get $result code]} {
        error "model: the last ring start ran code [dict get $final code], not the calibrated code"
    }
    if {[dict get $final first] eq ""} {
        error "model: no ring edge after the last ring start"
    }
    dict set result first_edge_ns [dict get $final first]
    dict set result period_ns [dict get $final period]
    dict set result starts $starts
    dict set result records $records
    dict set result hits $hits
    return $result
}

# Ring cycles a window at the calibrated code. A loaded code was never
# counted, so its count must come with the settings.
proc model::count {result settings} {
    if {[model::number $settings cal_load]} {
        if {![dict exists $settings count]} {
            error "model: a loaded code needs the setting count"
        }
        set count [dict get $settings count]
        if {![string is integer -strict $count] || $count <= 0} {
            error "model: count must be a positive whole number: $count"
        }
    } elseif {[dict get $result code] == [dict get $result code_pass]} {
        set count [dict get $result count_pass]
    } else {
        set count [dict get $result count_fail]
    }
    dict set result count $count
    return $result
}

# ----------------------------------------------------------------------------
# Event list
# ----------------------------------------------------------------------------

proc model::write_events {path result fref_hz} {
    variable window_cycles
    variable epoch_stamps
    set lines [list "wetick_events 1" \
        [format "fref_hz %.0f" $fref_hz] \
        "window_cycles $window_cycles" \
        "code [dict get $result code]" \
        "count [dict get $result count]"]

    # Unwrapped stamps, epochs counted from the wrap records
    set epoch 0
    set last 0
    set markers 0
    foreach record [dict get $result records] {
        set word [lindex $record 1]
        scan $word %x value
        if {$value == 0} {
            incr epoch
            set last [expr {$epoch * $epoch_stamps}]
        } elseif {$value == 1} {
            incr markers
        } else {
            set stamp [expr {(($value >> 10) & 0x3fff) * 56 + (($value >> 8) & 0x3) * 14
                + (($value >> 4) & 0xf)}]
            set last [expr {$epoch * $epoch_stamps + $stamp}]
        }
        lappend lines "record $word"
    }
    set end [dict get $result end_stamp]
    if {$end < $last} { set end $last }
    lappend lines "trailer records [llength [dict get $result records]] end_stamp $end markers $markers"
    model::save $path [join $lines \n]
}

proc model::save {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}
