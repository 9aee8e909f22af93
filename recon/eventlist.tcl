# ============================================================================
# eventlist.tcl  event list reader and writer
# ============================================================================

namespace eval eventlist {
    variable header_keys    {fref_hz window_cycles code count}
    variable epoch_stamps   [expr {(1 << 14) * 56}]
    variable number_pattern {^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$}
}

# ----------------------------------------------------------------------------
# Record words
# ----------------------------------------------------------------------------

# Fields of one 24-bit record word: {coarse pre phase level dir}
proc eventlist::decode {word} {
    return [list [expr {$word >> 10}] [expr {($word >> 8) & 3}] \
        [expr {($word >> 4) & 15}] [expr {($word >> 1) & 7}] [expr {$word & 1}]]
}

# Word of a crossing (level 1..7) or of a wrap (level 0, dir 0) at a stamp
# within its epoch
proc eventlist::encode {stamp level dir} {
    variable epoch_stamps
    if {$stamp < 0 || $stamp >= $epoch_stamps} {
        error "stamp $stamp lies outside one epoch"
    }
    set coarse [expr {$stamp / 56}]
    set pre [expr {($stamp % 56) / 14}]
    set phase [expr {$stamp % 14}]
    return [expr {($coarse << 10) | ($pre << 8) | ($phase << 4) | ($level << 1) | $dir}]
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# True when nothing but blank and comment lines follows line number
proc eventlist::last_item {lines number} {
    foreach line [lrange $lines $number end] {
        set item [string trim $line]
        if {$item ne "" && [string index $item 0] ne "#"} { return 0 }
    }
    return 1
}

# The result is a dict: path, header (key to value), records (line, stamp,
# level and dir of each record in one flat list, the stamp unwrapped; a
# lost-records marker has no stamp), markers, end_stamp and period_s (the
# calibrated ring period)
proc eventlist::read {path} {
    variable header_keys
    variable epoch_stamps
    variable number_pattern

    if {![file exists $path]} {
        error "$path: no such event list"
    }
    if {[catch {open $path r} handle]} {
        error "$path: cannot open: $handle"
    }
    fconfigure $handle -encoding binary -translation auto
    set text [::read $handle]
    close $handle

    set header [dict create]
    set records {}
    set trailer {}
    set markers 0
    set epoch 0
    set previous_stamp -1
    set previous_line 0
    set previous_wrap 0
    set lines [split $text \n]
    set number 0
    foreach line $lines {
        incr number
        set item [regsub -all {[^[:print:]\t]} [string trim $line] ?]
        if {$item eq "" || [string index $item 0] eq "#"} continue
        set where "$path line $number"

        if {$trailer ne ""} {
            error "$where: '[string range $item 0 40]' after the trailer"
        }

        # Format line
        if {[dict size $header] == 0} {
            if {![regexp {^wetick_events\s+1$} $item]} {
                error "$where: expected 'wetick_events 1', found '[string range $item 0 40]'"
            }
            dict set header wetick_events 1
            continue
        }

        set words [regexp -all -inline {\S+} $item]
        set key [lindex $words 0]

        # Header
        if {$key in $header_keys} {
            if {[llength $records] > 0} {
                error "$where: header key '$key' after the first record"
            }
            if {[dict exists $header $key]} {
                error "$where: header key '$key' given twice"
            }
            if {[llength $words] != 2 || ![regexp $number_pattern [lindex $words 1]]} {
                error "$where: header key '$key' needs one number, found '$item'"
            }
            dict set header $key [lindex $words 1]
            continue
        }

        # Record
        if {$key eq "record"} {
            foreach required $header_keys {
                if {![dict exists $header $required]} {
                    error "$where: record before header key '$required'"
                }
            }
            if {[llength $words] != 2 || ![regexp {^[0-9a-fA-F]{6}$} [lindex $words 1]]} {
                set message "$where: record word '[lrange $words 1 end]' is not six hex digits"
                if {[last_item $lines $number]} {
                    append message ", and the list ends there: it is cut inside a record"
                }
                error $message
            }
            lassign [decode [scan [lindex $words 1] %x]] coarse pre phase level dir
            if {$level == 0 && $dir == 1} {
                incr markers
                lappend records $number {} 0 1
                continue
            }
            if {$phase > 13} {
                error "$where: record [lindex $words 1] has phase $phase, beyond 13"
            }
            if {$level == 0} {
                if {$coarse != 0 || $pre != 0 || $phase != 0} {
                    error "$where: wrap record [lindex $words 1] has a nonzero stamp"
                }
                incr epoch
            }
            set stamp [expr {$epoch * $epoch_stamps + $coarse * 56 + $pre * 14 + $phase}]

            # A crossing may share the stamp of the wrap record just before
            # it, because the wrap marks stamp 0 of its epoch
            if {$stamp < $previous_stamp || ($stamp == $previous_stamp && !$previous_wrap)} {
                error "$where: record [lindex $words 1] at stamp $stamp is not after\
                    stamp $previous_stamp (line $previous_line): records out of time order"
            }
            set previous_stamp $stamp
            set previous_line $number
            set previous_wrap [expr {$level == 0}]
            lappend records $number $stamp $level $dir
            continue
        }

        # Trailer
        if {$key eq "trailer"} {
            if {![regexp {^trailer records (\d+) end_stamp (\d+) markers (\d+)$} \
                    [join $words " "] - count end_stamp marker_count]} {
                set message "$where: trailer '$item' is not 'trailer records N end_stamp S markers M'"
                if {[last_item $lines $number]} {
                    append message ", and the list ends there: it is cut inside the trailer"
                }
                error $message
            }
            set trailer [list $count $end_stamp $marker_count $number]
            continue
        }

        error "$where: unknown item '[string range $item 0 40]'"
    }

    # Whole list
    if {[dict size $header] == 0} {
        error "$path: empty event list"
    }
    foreach required $header_keys {
        if {![dict exists $header $required]} {
            error "$path: header key '$required' missing"
        }
    }
    set record_count [expr {[llength $records] / 4}]
    if {$trailer eq ""} {
        error "$path: no trailer after $record_count records: the list is truncated"
    }
    lassign $trailer count end_stamp marker_count trailer_line
    set where "$path line $trailer_line"
    if {$count != $record_count} {
        error "$where: trailer counts $count records, the list holds $record_count"
    }
    if {$marker_count != $markers} {
        error "$where: trailer counts $marker_count lost-records markers, the list holds $markers"
    }
    if {$end_stamp < $previous_stamp} {
        error "$where: end stamp $end_stamp lies before the last record's stamp $previous_stamp"
    }
    foreach key {fref_hz window_cycles count} {
        if {[dict get $header $key] <= 0} {
            error "$path: header key '$key' must be positive"
        }
    }
    set code [dict get $header code]
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "$path: header key 'code' must be a DAC code from 0 to 31, not $code"
    }

    set period [expr {double([dict get $header window_cycles]) / [dict get $header fref_hz]
        / [dict get $header count]}]
    return [dict create path $path header $header records $records markers $markers \
        end_stamp $end_stamp period_s $period]
}

# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

# List from a header dict and the unwrapped stamp, level and dir of each
# crossing in time order (one flat list), with a wrap record where each
# epoch begins
proc eventlist::write {path header crossings end_stamp {comments {}}} {
    variable header_keys
    variable epoch_stamps
    set handle [open $path w]
    foreach line [split [string trim $comments] \n] {
        if {[string trim $line] ne ""} { puts $handle "# [string trim $line]" }
    }
    puts $handle "wetick_events 1"
    foreach key $header_keys {
        puts $handle "$key [dict get $header $key]"
    }
    set epoch 0
    set count 0
    foreach {stamp level dir} $crossings {
        while {$stamp >= ($epoch + 1) * $epoch_stamps} {
            incr epoch
            puts $handle [format "record %06x" [encode 0 0 0]]
            incr count
        }
        puts $handle [format "record %06x" [encode [expr {$stamp - $epoch * $epoch_stamps}] $level $dir]]
        incr count
    }
    while {$end_stamp >= ($epoch + 1) * $epoch_stamps} {
        incr epoch
        puts $handle [format "record %06x" [encode 0 0 0]]
        incr count
    }
    puts $handle "trailer records $count end_stamp $end_stamp markers 0"
    close $handle
}
