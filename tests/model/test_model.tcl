#!/usr/bin/env tclsh
# ============================================================================
# test_model.tcl  parameter reader, ring, phases, delays and run driver
# ============================================================================

source [file join [file dirname [info script]] .. events harness.tcl]
source [file join $root model model.tcl]

set scratch [file join $root build tests model]
file delete -force $scratch
file mkdir $scratch
set typical [file join $root tests cases model_typical.params]
set handle [open $typical]
set typical_text [read $handle]
close $handle
set rtl [lsort [glob [file join $root rtl *.sv]]]
set model_files [lsearch -all -inline -not [lsort [glob [file join $root model *.sv]]] *wetick_model_run.sv]

proc write_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# The typical file with lines removed (exact line match) and lines added
proc variant {name removed added} {
    global typical_text
    set lines {}
    foreach line [split $typical_text \n] {
        if {$line ni $removed} { lappend lines $line }
    }
    lappend lines {*}$added
    return [write_file $name.params [join $lines \n]\n]
}

proc compile {name top files} {
    global scratch
    set image [file join $scratch $name.vvp]
    exec iverilog -g2012 -s $top -o $image {*}$files 2>@1
    return $image
}

# Output of a run; a failed run raises an error with its output
proc simulate {image arguments} {
    exec vvp -n $image {*}$arguments 2>@1
}

# ----------------------------------------------------------------------------
# Parameter reader
# ----------------------------------------------------------------------------

set reader [compile params tb_model_params [list [file join $root tests model tb_model_params.sv] \
    [file join $root model wetick_model_params.sv]]]

proc read_params {path} {
    global reader
    simulate $reader [list +params=$path]
}

set known {
    {^corner tt$}
    {^level 3 tap 0\.7500 rise 420\.00 1800\.00 fall 445\.00 1800\.00 hysteresis 1\.400 offset 0\.000$}
    {^level 4 tap 0\.9000 rise 555\.00 1800\.00 fall 580\.00 1800\.00 hysteresis 1\.400 offset 0\.000$}
    {^evt 10\.000 40\.000$}
    {^freq 13 8\.0000$}
    {^freq 31 13\.2668$}
    {^start 13 45\.000 163\.400$}
    {^phase 7 0\.500000$}
}
proc has_all {output patterns} {
    foreach pattern $patterns {
        if {![regexp -line $pattern $output]} { return $pattern }
    }
    return ""
}

set output [read_params $typical]
set missing [has_all $output $known]
result reader_typical [expr {$missing eq ""}] "no line like $missing"

# Comments at line ends, blank lines, tabs and carriage returns
set text [string map [list "\n" " # note\r\n\n" "tap 3 0.7500" "tap\t3\t0.7500"] $typical_text]
set output [read_params [write_file comments.params $text]]
set missing [has_all $output $known]
result reader_comments [expr {$missing eq ""}] "no line like $missing"

set output [read_params [variant offset {} {"offset 3 1.5"}]]
result reader_offset [regexp -line {^level 3 .* offset 1\.500$} $output] "offset not read"

foreach {name removed added pattern} {
    missing_tap     {"tap 5 1.0500"}        {}                        {*no tap line for level 5*}
    missing_delay   {"delay 6 0  580.0 1800.0"} {}                    {*no falling delay line for level 6*}
    missing_hyst    {"hysteresis 2 1.40"}   {}                        {*no hysteresis line for level 2*}
    missing_evt     {"evt 10.0 40.0"}       {}                        {*no evt line*}
    missing_phase   {"phase  9 0.642857"}   {}                        {*no phase line for phase 9*}
    missing_start   {"start  0  64.84 235.45" "start 13  45.00 163.40" "start 31  27.14  98.53"}
                                            {}                        {*no start line*}
    missing_header  {"wetick_model_params 1"} {}                      {*first line must be*}
    unknown_key     {}                      {"gain 1 2.0"}            {*unknown key 'gain'*}
    garbled_number  {"freq 13   8.0000"}    {"freq 13 8.0x"}          {*'8.0x' is not a number*}
    garbled_comma   {"tap 3 0.7500"}        {"tap 3 0,75"}            {*'0,75' is not a number*}
    garbled_exponent {"delay 4 1  555.0 1800.0"} {"delay 4 1 555.0 1.8e"} {*'1.8e' is not a number*}
    garbled_level   {"tap 3 0.7500"}        {"tap 3.0 0.75"}          {*'3.0' is not a whole number*}
    level_range     {}                      {"hysteresis 8 1.0"}      {*8 lies outside 1 to 7*}
    extra_field     {"evt 10.0 40.0"}       {"evt 10.0 40.0 5.0"}     {*'evt' takes 2 fields, found 3*}
    duplicate       {}                      {"tap 2 0.6"}             {*second 'tap' line*}
    phase_order     {"phase  4 0.285714"}   {"phase 4 0.2"}           {*phase 4 does not start after phase 3*}
} {
    set path [variant $name $removed $added]
    expect_error reader_$name {read_params $path} "*FATAL*$pattern"
}
expect_error reader_no_file {read_params [file join $scratch none.params]} "*cannot open*"

# ----------------------------------------------------------------------------
# Ring, phases and delays
# ----------------------------------------------------------------------------

set unit [compile unit tb_model_unit [concat [list [file join $root tests model tb_model_unit.sv]] \
    $model_files $rtl]]

proc figure {output name} {
    if {![regexp -line "^$name (\\S+)\$" $output - value]} {
        error "no $name line"
    }
    return $value
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set output [simulate $unit [list +params=$typical +code=13]]

# Phase words: the decoder gives each phase back, and the ring moves one
# node a step
set wrong {}
set words {}
foreach {- index word phase} [regexp -all -line -inline {^phase_word (\d+) ([01]{7}) (\d+)$} $output] {
    if {$phase != $index} { lappend wrong "$index->$phase" }
    lappend words $word
}
result phase_words_decoded [expr {[llength $words] == 14 && $wrong eq ""}] \
    "[llength $words] words, decoded wrongly: $wrong"
set steps {}
for {set index 0} {$index < 14} {incr index} {
    set a [lindex $words $index]
    set b [lindex $words [expr {($index + 1) % 14}]]
    set moved 0
    foreach x [split $a ""] y [split $b ""] { incr moved [expr {$x ne $y}] }
    if {$moved != 1} { lappend steps $index }
}
result phase_words_one_node [expr {[llength $words] == 14 && $steps eq ""}] "steps moving other than one node: $steps"
result phase_stopped_word [expr {[lindex $words 13] eq "1010101"}] "phase 13 reads [lindex $words 13]"

# Phase at the middle of each half phase: half j lies in phase j / 2
proc phase_check {output} {
    set wrong {}
    set count 0
    foreach {- half phase} [regexp -all -line -inline {^phase_at (\d+) (\d+)$} $output] {
        incr count
        if {$phase != $half / 2} { lappend wrong "$half->$phase" }
    }
    if {$count != 28} { return "$count samples" }
    return $wrong
}
set wrong [phase_check $output]
result phase_at_typical [expr {$wrong eq ""}] "wrong: $wrong"

foreach {name shift} {phase_start_below_0 -0.03 phase_start_above_1 0.08} {
    set lines {}
    for {set index 0} {$index < 14} {incr index} {
        lappend lines [format "phase %d %.6f" $index [expr {$index / 14.0 + $shift}]]
    }
    set removed [regexp -all -line -inline {^phase .*$} $typical_text]
    set path [variant $name $removed $lines]
    set wrong [phase_check [simulate $unit [list +params=$path +code=13 +shift=$shift]]]
    result $name [expr {$wrong eq ""}] "wrong: $wrong"
}

# Hits: d0 + k / S after the tap crossing
foreach {name level dir expected} {
    hit_rise_p_25   2 1  5492.0
    hit_fall_p_10   2 0 10625.0
    hit_rise_n_25   5 1 25627.0
    hit_fall_n_50   5 0 30616.0
} {
    set times [lmap {- time} [regexp -all -line -inline "^hit $level $dir (\\S+)\$" $output] {set time}]
    set best ""
    foreach time $times {
        if {$best eq "" || abs($time - $expected) < abs($best - $expected)} { set best $time }
    }
    result $name [expr {$best ne "" && [close_to $best $expected 1.0]}] "hit at $best, expected $expected ns"
}

# Ripple inside the hysteresis makes no event
set ripple [regexp -all -line -inline {^hit 6 \d \S+$} $output]
result hysteresis_ripple [expr {[llength $ripple] == 2
    && [close_to [lindex [split [lindex $ripple 0]] 3] 40627.0 1.0]
    && [close_to [lindex [split [lindex $ripple 1]] 3] 41492.0 1.0]}] "level 6 hits: $ripple"

# Two crossings inside one pulse: the run goes on, and the first hit
# stands at d0 after its step
result close_crossings [expr {[regexp -line {^done$} $output]
    && [regexp -line {^hit 5 0 45580\.0} $output]}] "[regexp -all -line -inline {^hit [45] 0 .*$} $output]"

# An offset moves the threshold and adds nothing to the delay: 1 mV at
# 25 mV/us is 40 ns later rising, and at 10 mV/us 100 ns earlier falling
set offset_output [simulate $unit [list +params=$typical +code=13 +offset2=1.0]]
result offset_rise [regexp -line {^hit 2 1 5532\.0} $offset_output] \
    "level 2 rising: [regexp -all -line -inline {^hit 2 1 .*$} $offset_output]"
result offset_fall [regexp -line {^hit 2 0 10525\.0} $offset_output] \
    "level 2 falling: [regexp -all -line -inline {^hit 2 0 .*$} $offset_output]"
result offset_other_level [regexp -line {^hit 5 1 25627\.0} $offset_output] "level 5 moved"

# Ring period over 800 cycles, and the start delays
proc period_of {output} {
    expr {([figure $output edge_803] - [figure $output edge_3]) / 800.0}
}
set period [period_of $output]
result ring_period_code13 [expr {abs($period / 125.0 - 1) < 1e-6}] "period $period ns"
result ring_start_code13 [expr {[close_to [figure $output first_ns] 45.0 1e-6]
    && [close_to [figure $output second_ns] 163.4 1e-6]}] \
    "first [figure $output first_ns], second [figure $output second_ns]"

set output [simulate $unit [list +params=$typical +code=14]]
set expected [expr {1000.0 / 8.2280}]
set period [period_of $output]
result ring_period_code14 [expr {abs($period / $expected - 1) < 1e-6}] "period $period ns, expected $expected"
set first [expr {45.0 * $expected / 125.0}]
result ring_start_scaled [close_to [figure $output first_ns] $first 1e-6] \
    "first [figure $output first_ns], expected $first"

# Code 22 lies as far from 13 as from 31, and takes the lower code's start
set output [simulate $unit [list +params=$typical +code=22]]
set first [expr {45.0 * (1000.0 / 10.3022) / 125.0}]
result ring_start_tie [close_to [figure $output first_ns] $first 1e-6] \
    "first [figure $output first_ns], expected $first"

# Frequency between measured codes is linear in frequency
set removed [regexp -all -line -inline {^freq .*$} $typical_text]
set sparse [variant sparse $removed {"freq 10 7.3532" "freq 13 8.0000" "freq 16 8.7037"}]
set output [simulate $unit [list +params=$sparse +code=14]]
set expected [expr {1000.0 / (8.0 + (8.7037 - 8.0) / 3.0)}]
set period [period_of $output]
result ring_period_interpolated [expr {abs($period / $expected - 1) < 1e-6}] \
    "period $period ns, expected $expected"
expect_error ring_code_outside {simulate $unit [list +params=$sparse +code=5]} \
    "*ring started at DAC code 5, outside the measured frequency table*"

# ----------------------------------------------------------------------------
# Run driver
# ----------------------------------------------------------------------------

set image [model::compile [file join $scratch driver]]
set input {offset_v 0.9 amplitude_v 0.6 freq_hz 1e4 start_ns 92000 phase_deg -90}
set settings [dict create params $typical stop_ns 195000 fref_hz 2e6 cal_load 0 cal_code 0 input $input]

# Own search on a table with 8 MHz at code 13: codes 13 and 14 count 127
# and 131, so 13 is kept
set folder [file join $scratch search]
set run [model::run $image $folder $settings]
result driver_search [expr {[dict get $run code] == 13 && [dict get $run count] == 127
    && [dict get $run count_fail] == 131}] \
    "code [dict get $run code], count [dict get $run count], fail [dict get $run count_fail]"
result driver_time_base [expr {[close_to [dict get $run first_edge_ns] [expr {87750.5 + 45.0}] 1e-3]
    && [close_to [dict get $run period_ns] 125.0 1e-9] && [close_to [dict get $run cal_done_ns] 87750.5 1e-3]}] \
    "first edge [dict get $run first_edge_ns], period [dict get $run period_ns]"

# One sine period gives 14 records, up through the levels and down
set levels [lmap record [dict get $run records] {
    scan [lindex $record 1] %x value
    expr {(($value >> 1) & 7) * 2 + ($value & 1)}
}]
result driver_records [expr {$levels eq {3 5 7 9 11 13 15 14 12 10 8 6 4 2}}] "level*2+dir $levels"

# Level 1 crosses 11502.68 ns after the sine starts at 24.936 mV/us, so
# its hit comes 492.19 ns later; level 7 falls 50 us after it rises
set first_hit [lindex [dict get $run hits] 0]
set last_hit [lindex [dict get $run hits] end]
result driver_hit_rise [expr {[llength [dict get $run hits]] == 14 && [lrange $first_hit 1 2] eq {1 1}
    && [close_to [lindex $first_hit 0] [expr {92000 + 11502.68 + 420.0 + 1800.0 / 24.936}] 1.0]}] \
    "first hit $first_hit"
result driver_hit_fall [expr {[lrange $last_hit 1 2] eq {1 0}
    && [close_to [lindex $last_hit 0] [expr {92000 + 100000 - 11502.68 + 445.0 + 1800.0 / 24.936}] 1.0]}] \
    "last hit $last_hit"

# First record: level 1 crossing 11502.7 ns after the sine starts, at
# 24.94 mV/us, hit 492.2 ns later, in the phase that holds it
set handle [open [file join $folder events.list]]
set list [read $handle]
close $handle
set first_word [lindex [dict get $run records] 0 1]
scan $first_word %x value
set stamp [expr {($value >> 10) * 56 + (($value >> 8) & 3) * 14 + (($value >> 4) & 15)}]
set hit [expr {92000 + 11502.7 + 420.0 + 1800.0 / 24.94}]
set stamp_time [expr {87750.5 + 163.4 + ($stamp - 28) * 125.0 / 14}]
result driver_first_stamp [expr {$stamp_time <= $hit + 0.5 && $stamp_time > $hit - 125.0 / 14 - 0.5}] \
    "stamp $stamp at $stamp_time ns, hit at $hit ns"
set end [lindex [regexp -inline -line {^trailer .*$} $list] 0]
result driver_event_list [expr {[regexp {^wetick_events 1\nfref_hz 2000000\nwindow_cycles 32\ncode 13\ncount 127\nrecord } $list]
    && [regexp {^trailer records 14 end_stamp (\d+) markers 0$} $end - end_stamp]
    && $end_stamp >= $stamp && $end_stamp == [dict get $run end_stamp]}] "list: $end"

# A loaded code takes its count from the settings, or fails
set loaded [dict merge $settings {cal_load 1 cal_code 13 stop_ns 5000}]
expect_error driver_load_no_count {model::run $image [file join $scratch load] $loaded} \
    "*loaded code needs the setting count*"
set run [model::run $image [file join $scratch load] [dict merge $loaded {count 128}]]
result driver_load_count [expr {[dict get $run code] == 13 && [dict get $run count] == 128
    && [dict get $run cal_done_ns] < 3000}] "code [dict get $run code] count [dict get $run count]"

# A sine that starts on the level-4 tap crosses it as it leaves, at
# 37.70 mV/us, and again half a period later
set on_tap [dict merge $loaded {count 128 stop_ns 60000
    input {offset_v 0.9 amplitude_v 0.6 freq_hz 1e4 start_ns 3000 phase_deg 0}}]
set run [model::run $image [file join $scratch on_tap] $on_tap]
set rise [lsearch -inline -index 1 [dict get $run hits] 4]
set fall [lsearch -inline -all -index 1 [dict get $run hits] 4]
result driver_start_on_tap [expr {[llength $fall] == 2 && [lindex $rise 2] == 1
    && [close_to [lindex $rise 0] [expr {3000 + 555.0 + 1800.0 / 37.699}] 1.0]
    && [lindex $fall 1 2] == 0
    && [close_to [lindex $fall 1 0] [expr {53000 + 580.0 + 1800.0 / 37.699}] 1.0]}] \
    "level 4 hits: $fall"

# Broken inputs and output
expect_error driver_no_params {model::run $image $folder [dict merge $settings \
    [list params [file join $scratch none.params]]]} "*no parameter file*"
expect_error driver_bad_params {model::run $image $folder [dict merge $settings \
    [list params [variant bad {"evt 10.0 40.0"} {}]]]} "*run failed*no evt line*"
expect_error driver_garbled_setting {model::run $image $folder [dict merge $settings {stop_ns 1e5x}]} \
    "*stop_ns is not a number*"
expect_error driver_missing_input {model::run $image $folder [dict remove $settings input]} \
    "*input is missing*"
expect_error driver_bad_offset {model::run $image $folder [dict merge $settings {offsets {9 1.0}}]} \
    "*not a level 1 to 7*"
expect_error driver_before_done {model::run $image $folder [dict merge $settings {stop_ns 20000}]} \
    "*never finished its search*"
set good "reset_release 1000.500\nring_start 2250.500000 code 13 period 125.000000000\nfirst_edge 2295.500000\ncal_done 2250.500 code 13 count_pass 0 count_fail 0 code_pass 0\nend 5000.000 stamp 300\nx.sv:1: \$finish called at 5000000000 (1fs)"
result driver_parse_good [expr {![catch {model::parse $good}]}] "a well-formed output failed"
expect_error driver_parse_unknown {model::parse "$good\nwarning: something"} "*unknown line*warning*"
expect_error driver_parse_record {model::parse "$good\nrecord 3000.000 00zz01"} "*unknown line*"
expect_error driver_parse_no_end {model::parse [join [lrange [split $good \n] 0 3] \n]} \
    "*did not reach its stop time*"

# A source that does not compile fails the compile
set broken [file join $scratch broken]
file mkdir [file join $broken model] [file join $broken rtl]
write_file broken/model/wetick_model.sv "module wetick_model_run (;\n"
write_file broken/rtl/wetick_logic.sv "module wetick_logic; endmodule\n"
set kept $model::root
set model::root $broken
expect_error driver_compile {model::compile [file join $broken build]} "*compile failed*"
set model::root $kept

finish model
