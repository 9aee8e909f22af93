#!/usr/bin/env tclsh
# ============================================================================
# test_crossed.tcl  figure reader and table of the crossed-corner runs
# ============================================================================

source [file join [file dirname [info script]] .. events harness.tcl]
source [file join $root scripts crossed.tcl]

set scratch [file join $root build tests crossed]
file delete -force $scratch
file mkdir $scratch

# Figures
set text "Total analysis time (seconds) = 1.5\nhyst_min_mv = 1.242\nfreq_code0_mhz =  6.0183\n"
append text "bad = nan\nt_first              =  8.8e-05\nhyst_min_mv = 1.301\n"
set values [crossed::figures $text]
result figures_known [expr {[dict get $values freq_code0_mhz] == 6.0183
    && [dict get $values t_first] == 8.8e-05}] "read $values"
result figures_last [expr {[dict get $values hyst_min_mv] == 1.301}] "read $values"
result figures_skipped [expr {![dict exists $values bad] && [dict size $values] == 3}] "read $values"

# Logs: a deck's run.log, a command's command.log, none
file mkdir [file join $scratch spec ring tt] [file join $scratch spec cal ss]
set handle [open [file join $scratch spec ring tt run.log] w]
puts $handle "cycles_code0 = 31"
close $handle
set handle [open [file join $scratch spec cal ss command.log] w]
puts $handle "freq_mhz = 7.968"
close $handle
result log_deck [expr {[dict get [crossed::figures [crossed::corner_log $scratch ring tt]] cycles_code0] == 31}] "deck log"
result log_command [expr {[dict get [crossed::figures [crossed::corner_log $scratch cal ss]] freq_mhz] == 7.968}] "command log"
expect_error log_missing {crossed::corner_log $scratch ring ff} "*no log of ring at ff*"

# Table: rows in corner order, a figure missing at one corner left empty
set table [crossed::table ring {tt {a 1.5 b 2} ff {b 3}}]
set expected [join {
    ".. list-table::" "   :header-rows: 1" "" "   * - Corner" "     - ``a``" "     - ``b``"
    "   * - tt" "     - 1.5" "     - 2" "   * - ff" "     -" "     - 3"
} \n]
result table_known [expr {$table eq $expected}] "table\n$table"
set swapped [crossed::table ring {ff {b 3} tt {a 1.5 b 2}}]
result table_order [expr {[string first "- ff" $swapped] < [string first "- tt" $swapped]}] "table\n$swapped"
set chosen [crossed::table ring {tt {a 1.5 b 2} ff {b 3}} {b}]
result table_chosen [expr {[string first "``a``" $chosen] < 0 && [string first "     - 3" $chosen] > 0}] "table\n$chosen"
expect_error table_empty {crossed::table ring {tt {a 1} ss {}}} "*no figure at ss*"

# Netlist kinds, from a run's netlists folder
file mkdir [file join $scratch netlists]
set handle [open [file join $scratch netlists bias.schematic.spice] w]
puts $handle "* bias\n.subckt bias a b\n.ends"
close $handle
set handle [open [file join $scratch netlists wetick_core.spice] w]
puts $handle "* wetick_core, extracted by Magic\n.subckt wetick_core a\n.ends"
close $handle
set handle [open [file join $scratch netlists other.spice] w]
puts $handle "* other\n.subckt other a\n.ends"
close $handle
set kinds [crossed::netlists $scratch]
result netlists_known [expr {$kinds eq "bias schematic, other unknown, wetick_core extracted"}] $kinds
result netlists_missing [expr {[crossed::netlists [file join $scratch none]] eq "unrecorded"}] "missing folder"

finish crossed
