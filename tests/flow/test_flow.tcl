#!/usr/bin/env tclsh
# ============================================================================
# test_flow.tcl  readers of the flow bench's reports
# ============================================================================

source [file join [file dirname [info script]] .. events harness.tcl]
source [file join $root benches flow.tcl]

set cases [file join $root tests cases flow]

proc case_text {name} {
    global cases
    return [flow::read_file [file join $cases $name]]
}

# ----------------------------------------------------------------------------
# Slack at each corner
# ----------------------------------------------------------------------------

set text [case_text corner_slack.rpt]
set slack [flow::corner_slack $text]
result slack_known [expr {[dict get $slack slow setup] == 1.60 && [dict get $slack slow hold] == 0.33
    && [dict get $slack fast setup] == 2.57 && [dict get $slack fast hold] == 0.14
    && [llength [dict get $slack warnings]] == 0}] "read $slack"

# Worst of two unequal groups, in both orders, and a negative slack
foreach {name first second} {
    slack_order_low_first  "evt       -0.25" "ring_clk   3.50"
    slack_order_low_second "evt        3.50" "ring_clk  -0.25"
} {
    set table "Group    Slack\n------\n$first\n$second\n"
    set varied [regsub {corner fast setup\n.*?\n\ncorner fast hold} $text \
        "corner fast setup\n$table\ncorner fast hold"]
    set slack [flow::corner_slack $varied]
    result $name [expr {[dict get $slack fast setup] == -0.25 && [dict get $slack slow setup] == 1.60}] \
        "read $slack"
}

# Warnings of check_setup are kept
set warned [string map {"check_setup\n" "check_setup\nWarning: There is 1 unconstrained endpoint.\n"} $text]
set slack [flow::corner_slack $warned]
result slack_warnings [expr {[llength [dict get $slack warnings]] == 1}] "read $slack"

# Missing, cut and garbled reports
expect_error slack_empty {flow::corner_slack ""} "*no end line*"
expect_error slack_cut {flow::corner_slack [string range $text 0 [string first "corner fast hold" $text]-1]} \
    "*no end line*"
expect_error slack_no_section \
    {flow::corner_slack [regsub {corner fast hold\n.*?\n\n} $text ""]} "*no hold table at the fast corner*"
expect_error slack_garbled {flow::corner_slack [string map {"path delay                              1.60" "path delay   1.6x"} $text]} \
    "*unread line*"
expect_error slack_empty_table \
    {flow::corner_slack [regsub {(corner slow hold\n[^\n]*\n[^\n]*\n).*?\n\n} $text "\\1\n"]} \
    "*empty hold table at the slow corner*"
expect_error slack_unknown_corner {flow::corner_slack [string map {"corner fast hold" "corner typical hold"} $text]} \
    "*unknown section*"

# ----------------------------------------------------------------------------
# Route
# ----------------------------------------------------------------------------

set text [case_text route.log]
result route_known [expr {[flow::route_violations $text] == 0}] "read [flow::route_violations $text]"

# The last iteration's count, neither the least nor the largest
set late [string map {"Number of violations = 0." "Number of violations = 5."} $text]
result route_last [expr {[flow::route_violations $late] == 5}] "read [flow::route_violations $late]"
set early [string map {"Number of violations = 772." "Number of violations = 0." \
    "Number of violations = 0." "Number of violations = 7."} $text]
result route_last_not_least [expr {[flow::route_violations $early] == 7}] "read [flow::route_violations $early]"

expect_error route_missing {flow::route_violations "Total wire length = 21318 um.\n"} "*no violation count*"
expect_error route_unfinished \
    {flow::route_violations [string map {"[INFO DRT-0198] Complete detail routing." ""} $text]} "*did not complete*"
expect_error route_garbled {flow::route_violations [string map {"= 0." "= none."} $text]} "*not a number*"

# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

set text [case_text power.rpt]
set power [flow::power_uw $text]
result power_known [expr {abs($power - 68.36196553) < 1e-6}] "read $power uW"

expect_error power_missing {flow::power_uw [regsub -line {^Total.*$} $text ""]} "*0 Total rows*"
expect_error power_twice {flow::power_uw "$text\n$text"} "*2 Total rows*"
expect_error power_garbled {flow::power_uw [string map {5.240241080e-05 5.24O241080e-05} $text]} "*not a power*"
expect_error power_columns \
    {flow::power_uw [string map {"6.836196553e-05 100.0%" "6.085657311e-09 100.0%"} $text]} "*do not add up*"
expect_error power_short {flow::power_uw [string map {" 100.0%\n" "\n"} $text]} "*unread Total row*"

# ----------------------------------------------------------------------------
# Activity run and design size
# ----------------------------------------------------------------------------

set text [case_text activity.log]
result activity_known [expr {[catch {flow::check_activity $text}] == 0}] "rejected"
expect_error activity_lost {flow::check_activity [string map {"50 of 50" "49 of 50"} $text]} "*49 records of 50*"
expect_error activity_wrong {flow::check_activity [string map {"0 wrong" "2 wrong"} $text]} "*2 wrong*"
expect_error activity_missing {flow::check_activity "VCD info: dumpfile activity.vcd opened for output.\n"} \
    "*no record count*"

set text [case_text report.json]
set size [flow::design_size $text]
result size_known [expr {[dict get $size cells] == 1740 && [dict get $size area_um2] == 14898}] "read $size"
expect_error size_missing {flow::design_size [string map {finish__design__instance__area other} $text]} \
    "*no finish__design__instance__area*"
expect_error size_garbled {flow::design_size [string range $text 0 40]} "*not JSON*"

expect_error file_missing {flow::read_file [file join $cases absent.rpt]} "*no absent.rpt*"

finish flow
