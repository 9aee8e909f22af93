# ============================================================================
# plots.tcl  readers and gnuplot steps of the datasheet plots
# ============================================================================

source [file join [file dirname [info script]] .. benches params.tcl]
source [file join [file dirname [info script]] .. recon recon.tcl]

namespace eval plots {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # One colour a corner, in the order the corners are given
    variable colours {#1f5fa8 #c0392b #2e8b57 #8e44ad #d68910}

    # Items of a parameter file and their count of numbers
    variable items {tap 2 delay 4 hysteresis 2 evt 2 freq 2 start 3 phase 2}
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

# Corner arguments as {label path} pairs. An argument is LABEL=PATH or
# PATH alone, whose label is then empty.
proc plots::corner_arguments {arguments} {
    set result {}
    foreach argument $arguments {
        if {[regexp {^([^=/]+)=(.+)$} $argument - label path]} {
            lappend result [list $label $path]
        } else {
            lappend result [list "" $argument]
        }
    }
    return $result
}

# The folder holding the ramp and ring runs: the folder itself or its
# blocks folder, as the model bench writes it
proc plots::blocks {folder} {
    if {![file isdirectory $folder]} {
        error "no folder $folder"
    }
    foreach candidate [list $folder [file join $folder blocks]] {
        if {[llength [glob -nocomplain -directory $candidate -type d ramp_*]] > 0} {
            return $candidate
        }
    }
    error "$folder holds no ramp runs (ramp_SLOPE), neither directly nor in blocks/"
}

# A parameter file given by itself or as the model.params of a folder
proc plots::params_path {path} {
    if {[file isdirectory $path]} {
        set path [file join $path model.params]
    }
    if {![file isfile $path]} {
        error "no parameter file $path"
    }
    return $path
}

# Label of a corner: the given one, else the corner line of the parameter
# file, else the folder's name
proc plots::label {label path} {
    if {$label ne ""} {
        return $label
    }
    if {![catch {plots::params_path $path} file]} {
        return [dict get [plots::read_params $file] corner]
    }
    return [file tail [file normalize $path]]
}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

# The model's parameter file as a dict: corner, and freq (code -> MHz),
# phase (index -> fraction of a period), delay (level -> dir -> {d0 k}).
# Any line that is not a known item with its numbers fails.
proc plots::read_params {path} {
    variable items
    if {![file isfile $path]} {
        error "no parameter file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set result [dict create corner "" freq {} phase {} delay {}]
    set first 1
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set where "$path line $number"
        if {$first} {
            if {$line ne "wetick_model_params 1"} {
                error "$where: expected 'wetick_model_params 1', found '[string range $line 0 40]'"
            }
            set first 0
            continue
        }
        if {[catch {llength $line}]} {
            error "$where: unreadable line '$line'"
        }
        set key [lindex $line 0]
        if {$key eq "corner"} {
            if {[llength $line] != 2} {
                error "$where: a corner line holds one name"
            }
            dict set result corner [lindex $line 1]
            continue
        }
        if {![dict exists $items $key]} {
            error "$where: unknown item '$key'"
        }
        set values [lrange $line 1 end]
        if {[llength $values] != [dict get $items $key]} {
            error "$where: '$key' needs [dict get $items $key] numbers, found '[join $values]'"
        }
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$where: '$value' is not a number"
            }
        }
        switch $key {
            freq {
                lassign $values code mhz
                if {![string is integer -strict $code] || $code < 0 || $code > 31 || !($mhz > 0)} {
                    error "$where: freq needs a code 0 to 31 and a positive frequency"
                }
                if {[dict exists $result freq $code]} {
                    error "$where: freq of code $code given twice"
                }
                dict set result freq $code $mhz
            }
            phase {
                lassign $values index fraction
                # Phase 0 can start just before the ring_clk rise
                if {![string is integer -strict $index] || $index < 0 || $index > 13
                        || $fraction < -0.5 || $fraction >= 1} {
                    error "$where: phase needs an index 0 to 13 and a fraction from -0.5 to below 1"
                }
                if {[dict exists $result phase $index]} {
                    error "$where: phase $index given twice"
                }
                dict set result phase $index $fraction
            }
            delay {
                lassign $values level dir d0 k
                if {$level ni {1 2 3 4 5 6 7} || $dir ni {0 1}} {
                    error "$where: delay needs a level 1 to 7 and a direction 0 or 1"
                }
                dict set result delay $level $dir [list $d0 $k]
            }
        }
    }
    if {$first} {
        error "$path: empty parameter file"
    }
    return $result
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Phase steps in units of T/14 from the 14 phase starts of a parameter file
proc plots::phase_steps {params path} {
    set phases [dict get $params phase]
    if {[dict size $phases] != 14} {
        error "$path holds [dict size $phases] phase lines, not 14"
    }
    return [phases::steps [lmap index [lsort -integer [dict keys $phases]] {dict get $phases $index}]]
}

# Spectrum of uniform samples at rate Hz as {hz db} rows up to the Nyquist
# frequency, in dB relative to the largest bin. The mean is taken out first,
# because the input's offset would otherwise stand above the tone.
proc plots::spectrum {values rate} {
    set count [llength $values]
    if {$count < 32} {
        error "a spectrum needs 32 samples at least, got $count"
    }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $count}]
    set centred [lmap value $values {expr {$value - $mean}}]
    set square 0.0
    foreach value $centred { set square [expr {$square + $value * $value}] }
    if {!(sqrt($square / $count) > 1e-12 * max(abs($mean), 1.0))} {
        error "the samples hold no signal"
    }
    lassign [recon::spectrum $centred [expr {$count / 2}]] powers
    set peak [tcl::mathfunc::max {*}$powers]
    set rows {}
    set bin 0
    foreach power $powers {
        lappend rows [list [expr {double($bin) * $rate / $count}] \
            [expr {10.0 * log10(max($power / $peak, 1e-30))}]]
        incr bin
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# Work folder of one plot under build/
proc plots::work {name} {
    variable root
    set folder [file join $root build plots $name]
    file mkdir $folder
    return $folder
}

proc plots::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Runs the gnuplot script beside its data; the picture must come out
proc plots::draw {script output} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    file mkdir [file dirname $output]
    file delete -force $output
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot failed on $script\n$message"
    }
    if {![file isfile $output] || [file size $output] == 0} {
        error "gnuplot wrote no $output"
    }
    puts "wrote $output"
}

proc plots::colour {index} {
    variable colours
    return [lindex $colours [expr {$index % [llength $colours]}]]
}
