#!/usr/bin/env tclsh
# ============================================================================
# test_job.tcl  verdict and report of make channel
# ============================================================================

source [file join [file dirname [info script]] harness.tcl]
source [file join $root scripts channel.tcl]

set met {row channel_correct_typical, met on the schematic: 14 crossings (at least 14) at tt
row channel_wrong_typical, met on the schematic: 0 events (at most 0) at tt
row channel_correct, met on the schematic: 14 crossings (at least 14) at tt
row channel_wrong, met on the schematic: 0 events (at most 0) at tt
row power, met on the schematic: 29.6 uW (at most 60) at tt
row model_agreement, missed: no figure at tt}

# Only the crossing rows count
result verdict_met [expr {[channel_job::verdict $met tt] eq {}}] "missed [channel_job::verdict $met tt]"
set wrong [string map {"channel_wrong, met" "channel_wrong, missed"} $met]
result verdict_wrong [expr {[channel_job::verdict $wrong tt] eq {channel_wrong}}] \
    "missed [channel_job::verdict $wrong tt]"
set typical [string map {"channel_correct_typical, met" "channel_correct_typical, missed"} $met]
result verdict_typical [expr {[channel_job::verdict $typical tt] eq {channel_correct_typical}}] \
    "missed [channel_job::verdict $typical tt]"

# A row that was not judged is missed; the typical rows are judged at tt only
set cut [join [lrange [split $met \n] 0 2] \n]
result verdict_cut [expr {[channel_job::verdict $cut tt] eq {{channel_wrong (no figure)}}}] \
    "missed [channel_job::verdict $cut tt]"
set ss [string map {" at tt" " at ss"} [join [lrange [split $met \n] 2 3] \n]]
result verdict_corner [expr {[channel_job::verdict $ss ss] eq {}}] "missed [channel_job::verdict $ss ss]"
result verdict_empty [expr {[llength [channel_job::verdict "" tt]] == 4}] \
    "missed [channel_job::verdict "" tt]"

# Report lines
set log "code = 11\nevent correct  level 1 dir 1\nnoise\ncrossings_correct = 14\ncrossings_wrong = 0\npower_uw = 29.60\n"
set expected [list "event correct  level 1 dir 1" "code = 11" "crossings_correct = 14" \
    "crossings_wrong = 0" "power_uw = 29.60"]
result report_known [expr {[channel_job::report $log] eq $expected}] "report [channel_job::report $log]"

finish job
