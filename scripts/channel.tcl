#!/usr/bin/env tclsh
# ============================================================================
# channel.tcl  whole-channel run with progress, events and its own verdict
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches cosim.tcl]

namespace eval channel_job {
    variable rows {channel_correct channel_wrong}
    variable poll_ms 10000
}

# Verdicts of the crossing rows from signoff's output; a row that was not
# judged counts as missed
proc channel_job::verdict {output corner} {
    variable rows
    set result [dict create]
    foreach {- name state} [regexp -all -line -inline {^row (\S+), (met|missed)\M} $output] {
        dict set result $name $state
    }
    set missed {}
    foreach row $rows {
        foreach name [list $row ${row}_typical] {
            if {$name eq "${row}_typical" && $corner ne "tt"} continue
            if {![dict exists $result $name]} {
                lappend missed "$name (no figure)"
            } elseif {[dict get $result $name] ne "met"} {
                lappend missed $name
            }
        }
    }
    return $missed
}

# Lines of the bench's log that make the report
proc channel_job::report {text} {
    set lines [regexp -all -line -inline {^event .*$} $text]
    foreach name {code crossings_correct crossings_wrong worst_deviation_ns power_uw reversal_ps cpu_s} {
        if {[regexp -line "^$name = \\S+\$" $text line]} {
            lappend lines $line
        }
    }
    return $lines
}

proc channel_job::main {corner} {
    variable poll_ms
    global root
    cd $root
    set out [file join build channel $corner]
    set folder [file join $out spec channel $corner]
    file delete -force $out
    set output_path [file join build channel $corner.out]
    file mkdir [file dirname $output_path]

    # signoff sim in the background, progress from the logic's log
    file delete -force $output_path.status
    exec sh -c {signoff sim signoff/wetick.toml channel --corner "$1" --out "$2" -j 1 > "$3" 2>&1; echo $? > "$3.status"} \
        sh $corner $out $output_path &
    set shown ""
    while {![file exists $output_path.status]} {
        after $poll_ms
        foreach {stage path} [list search [file join $folder search] channel $folder] {
            set now [cosim::progress_us $path]
            if {$now ne ""} { set latest "$stage at [format %.0f $now] us" }
        }
        if {[info exists latest] && $latest ne $shown} {
            puts "channel: $latest"
            flush stdout
            set shown $latest
        }
    }
    after 200
    set handle [open $output_path]
    set output [read $handle]
    close $handle
    set log_path [file join $folder command.log]
    if {[catch {open $log_path} handle]} {
        puts $output
        puts "channel: no bench log at $log_path"
        exit 1
    }
    set text [read $handle]
    close $handle

    puts "Event list and figures ($log_path):"
    foreach line [channel_job::report $text] { puts $line }
    set missed [channel_job::verdict $output $corner]
    if {[llength $missed] > 0} {
        puts [string trimright $output]
        puts "channel: missed [join $missed {, }]"
        exit 1
    }
    puts "channel: every crossing row met at $corner"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    channel_job::main [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]
}
