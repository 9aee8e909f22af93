# ============================================================================
# core.tcl  layout of the wetick time-base core
# ============================================================================

# ----------------------------------------------------------------------------
# Devices: type, W and L of each drawn kind (um)
# ----------------------------------------------------------------------------
array set kinds {
    starve_p   {pfet 1    1}
    starve_n   {nfet 0.5  1}
    switch_p   {pfet 1    0.15}
    switch_n   {nfet 0.5  0.15}
    enable_p   {pfet 1    0.15}
    enable_n   {nfet 0.5  0.15}
    load_p     {pfet 2.3  0.19}
    load_n     {nfet 0.42 0.19}
    buf_p      {pfet 0.84 0.15}
    buf_n      {nfet 0.42 0.15}
    in_p       {pfet 2.3  0.19}
    in_n       {nfet 0.42 0.19}
    hold_p     {pfet 0.84 0.15}
    hold_n     {nfet 0.42 0.15}
    pass_p     {pfet 0.42 0.15}
    pass_n     {nfet 0.42 0.15}
    out_p      {pfet 0.84 0.15}
    out_n      {nfet 0.42 0.15}
    keep_p     {pfet 0.42 0.15}
    keep_n     {nfet 0.42 0.15}
    mirror_p   {pfet 1    4}
    unit_n     {nfet 1    4}
    dswitch_n  {nfet 0.5  0.15}
    scale_p    {pfet 1    4}
    bias_p     {pfet 1    1}
    bias_n     {nfet 0.5  1}
    decap      {cap  9    9}
}

# ----------------------------------------------------------------------------
# Unit counts
# ----------------------------------------------------------------------------
# Ring: stages, starve units a stage in each of two starve bands a side,
# placement order along the row
set stages        7
set band_units    2
set stage_order   {1 7 2 6 3 5 4}

# DAC: unit sources by drain net (all share gate nb), rows of the array
set dac_units     {nb 25 nu 25 x0 1 x1 2 x2 4 x3 8 x4 16}
set dac_rows      4
set dac_mirror    2
set dac_bits      5

# ring_bias: units of the scaled copy, the ibn diode, its copy and the ibp
# diode
set bias_units    4

# ----------------------------------------------------------------------------
# Drawing rules (um)
# ----------------------------------------------------------------------------
set grid          0.005
set slot_extra    1.3
set track_pitch   0.6
set drop_slot     0.8
set link_space    0.5
set rail_half     0.24
set tap_pitch     1.0
set band_gap      1.8
set vss_gap       1.2
set edge_gap      1.0
set spine_pitch   0.6

# Gate pad centre beyond the channel edge (W/2 + this), from the generators
array set gate_offset {nfet 0.275 pfet 0.32}

# ============================================================================
# Geometry helpers
# ============================================================================

proc ongrid {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc um {value} {
    return [format %.3fum [ongrid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# via1 with its metal1 pad along x (tracks) or along y (device terminals)
proc via {x y along} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$along eq "x"} {
        rect metal1 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    }
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
}

proc column {x y1 y2} {
    rect metal2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.19}] \
        [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.19}]
}

# level key of a net: the part before the dot of a tile-local name
proc key {net} {
    return [lindex [split $net .] 0]
}

# ============================================================================
# Device cells
# ============================================================================
# Each kind is generated once and placed by getcell, so the core holds one
# subcell per kind.

file mkdir build/layout
cd build/layout
cellname rename (UNNAMED) wetick_core
load wetick_core
snap internal

array set cell_of {}
set count 0
foreach name [lsort [array names kinds]] {
    lassign $kinds($name) type width length
    set before [cellname list children wetick_core]
    box [um -500] [um [expr {-500 - 10 * $count}]] [um -500] [um [expr {-500 - 10 * $count}]]
    if {$type eq "cap"} {
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 proto$count w $width l $length
    } else {
        magic::gencell sky130::sky130_fd_pr__${type}_01v8 proto$count \
            w $width l $length nf 1 guard 0
    }
    foreach child [cellname list children wetick_core] {
        if {$child ni $before} { set cell_of($name) $child }
    }
    if {![info exists cell_of($name)]} { error "no cell generated for $name" }
    select cell proto$count
    delete
    incr count
}

proc place {kind x y} {
    global cell_of
    getcell $cell_of($kind) child 0 0 parent [um $x] [um $y]
}

# ============================================================================
# Bands
# ============================================================================
# A band is a P row over a channel over an N row, with vdd and vss rails
# outside. Local height u runs from the vss rail towards the vdd rail and is
# mirrored by sign -1. Every device terminal drops on metal2 to a metal1
# track of its net, or to its rail. A P and an N device in one slot share
# columns, so their channel tracks are ordered P side first, and a column
# that passes through the other row must carry that row's net there.

proc new_band {name base sign levels {far_p {}} {far_n {}}} {
    global band
    set band($name,base)    $base
    set band($name,sign)    $sign
    set band($name,levels)  $levels
    set band($name,far_p)   $far_p
    set band($name,far_n)   $far_n
    set band($name,devices) {}
    set band($name,x0)      1e9
    set band($name,x1)      -1e9
    set band($name,pw)      0
    set band($name,nw)      0
}

proc kind_size {kind} {
    global kinds
    return $kinds($kind)
}

proc slot_width {slot} {
    global slot_extra
    if {[lindex $slot 0] eq "gap"} { return [lindex $slot 1] }
    set length 0
    foreach device $slot {
        if {$device ne "-"} {
            set length [expr {max($length, [lindex [kind_size [lindex $device 0]] 2])}]
        }
    }
    return [expr {$length + $slot_extra}]
}

# place a list of slots from x, returning the slot centres
proc add_slots {name x slots} {
    global band
    set centres {}
    foreach slot $slots {
        set width [slot_width $slot]
        set centre [expr {$x + $width / 2.0}]
        lappend centres $centre
        if {[lindex $slot 0] ne "gap"} {
            lassign $slot pdevice ndevice
            set lengths {}
            foreach device [list $pdevice $ndevice] row {p n} {
                if {$device eq "-"} continue
                lassign [kind_size [lindex $device 0]] type width_d length
                if {$type ne "${row}fet"} { error "[lindex $device 0] drawn in row $row" }
                lappend band($name,devices) [list $row $centre {*}$device]
                set band($name,${row}w) [expr {max($band($name,${row}w), $width_d)}]
                lappend lengths $length
            }
            if {[llength $lengths] == 2 && [lindex $lengths 0] != [lindex $lengths 1]} {
                error "slot at $centre pairs unequal lengths"
            }
        }
        set band($name,x0) [expr {min($band($name,x0), $x)}]
        set band($name,x1) [expr {max($band($name,x1), $x + $width)}]
        set x [expr {$x + $width}]
    }
    return $centres
}

# heights of the rails, rows and tracks of a band, from its widest devices.
# Nets of one row alone run in far channels between that row and its rail.
proc band_geometry {name} {
    global band track_pitch
    set pw $band($name,pw)
    set nw $band($name,nw)

    set u 0.75
    foreach key $band($name,far_n) {
        set band($name,u,$key) $u
        set u [expr {$u + $track_pitch}]
    }
    if {[llength $band($name,far_n)] > 0} {
        set band($name,un) [expr {$u - $track_pitch + 0.94 + $nw / 2.0}]
    } else {
        set band($name,un) [expr {$nw / 2.0 + 1.15}]
    }

    set u [expr {$band($name,un) + $nw / 2.0 + 0.94}]
    set previous ""
    foreach key [lreverse $band($name,levels)] {
        if {$previous ne ""} {
            set u [expr {$u + $track_pitch}]
        }
        set band($name,u,$key) $u
        set previous $key
    }
    set main_top $u
    if {[llength $band($name,levels)] > 0} {
        set band($name,up) [expr {$u + $pw / 2.0 + 0.98}]
    } else {
        set band($name,up) [expr {$band($name,un) + ($nw + $pw) / 2.0 + 1.3}]
    }

    set u [expr {$band($name,up) + $pw / 2.0 + 0.98 - $track_pitch}]
    foreach key $band($name,far_p) {
        set u [expr {$u + $track_pitch}]
        set band($name,u,$key) $u
    }
    set u [expr {$u + $track_pitch}]
    if {[llength $band($name,far_p)] > 0} {
        set band($name,uv) [expr {$u - $track_pitch + 0.87}]
    } else {
        set band($name,uv) [expr {$band($name,up) + $pw / 2.0 + 1.2}]
    }
    if {$pw > 0} {
        set band($name,top) [expr {$band($name,uv) + 0.45}]
    } else {
        set band($name,top) [expr {$main_top + 0.13}]
    }
}

proc band_y {name u} {
    global band
    return [expr {$band($name,base) + $band($name,sign) * $u}]
}

proc level_key {name net} {
    global alias
    if {[info exists alias($name,$net)]} { return $alias($name,$net) }
    return [key $net]
}

# local height of a net's track or rail
proc target_u {name net} {
    global band
    switch -- $net {
        vss { return 0.0 }
        vdd {
            if {$band($name,pw) == 0} { error "band $name has no vdd rail" }
            return $band($name,uv)
        }
    }
    set level [level_key $name $net]
    if {![info exists band($name,u,$level)]} { error "net $net has no track in band $name" }
    return $band($name,u,$level)
}

proc target_y {name net} {
    return [band_y $name [target_u $name $net]]
}

proc far_side {name row net} {
    global band
    if {$row eq "p"} {
        return [expr {$net eq "vdd" || [level_key $name $net] in $band($name,far_p)}]
    }
    return [expr {$net eq "vss" || [level_key $name $net] in $band($name,far_n)}]
}

proc add_track_x {name net x} {
    global tracks
    if {$net in {vdd vss}} return
    lappend tracks($name,$net) $x
}

# columns shared by a P and an N device must not cross
proc check_slot {name pdevice ndevice} {
    global band
    foreach pnet [lrange $pdevice 1 3] nnet [lrange $ndevice 1 3] {
        if {$pnet eq $nnet || [far_side $name p $pnet] || [far_side $name n $nnet]} continue
        set p_through [expr {$pnet eq "vss" || [level_key $name $pnet] in $band($name,far_n)}]
        set n_through [expr {$nnet eq "vdd" || [level_key $name $nnet] in $band($name,far_p)}]
        if {$p_through || $n_through || [target_u $name $pnet] <= [target_u $name $nnet]} {
            error "columns of $pnet and $nnet cross in band $name"
        }
    }
}

proc draw_devices {name} {
    global band gate_offset
    array set by_x {}
    foreach device $band($name,devices) {
        lassign $device row x kind left gate right
        lassign [kind_size $kind] type width length
        set u [expr {$row eq "p" ? $band($name,up) : $band($name,un)}]
        set y [band_y $name $u]
        set toward [expr {($row eq "p" ? -1 : 1) * $band($name,sign)}]
        place $kind $x $y
        lappend by_x($x) $row [list $kind $left $gate $right]

        # gate pads, widened for metal1 area
        set reach [expr {$width / 2.0 + $gate_offset($type)}]
        foreach side {1 -1} {
            set yg [expr {$y + $side * $reach}]
            rect metal1 [expr {$x - 0.19}] [expr {$yg - 0.13}] [expr {$x + 0.19}] [expr {$yg + 0.13}]
        }
        set fed [expr {[string index $gate 0] eq "~"}]
        set away [expr {$fed ? $row eq "n" : [far_side $name $row $gate]}]
        set yg [expr {$y + $toward * $reach * ($away ? -1 : 1)}]

        # source and drain stubs
        set offset [expr {$length / 2.0 + 0.45}]
        foreach side {-1 1} {
            set inner [expr {$x + $side * ($length / 2.0 + 0.03)}]
            set outer [expr {$x + $side * ($offset + 0.13)}]
            rect metal1 $inner [expr {$y - 0.19}] $outer [expr {$y + 0.19}]
        }

        foreach net [list $left $gate $right] dx [list -$offset 0 $offset] \
                yv [list $y $yg $y] along {y x y} {
            set xc [expr {$x + $dx}]
            if {[string index $net 0] eq "~"} {
                via $xc $yv $along
                continue
            }
            set yt [target_y $name $net]
            via $xc $yv $along
            column $xc $yv $yt
            via $xc $yt x
            add_track_x $name $net $xc
        }
    }
    foreach x [array names by_x] {
        if {[llength $by_x($x)] == 4} {
            array set pair $by_x($x)
            check_slot $name $pair(p) $pair(n)
            array unset pair
        }
    }
}

# a metal2 column between tracks of two bands
proc link {x name_a net_a name_b net_b} {
    set ya [target_y $name_a $net_a]
    set yb [target_y $name_b $net_b]
    via $x $ya x
    via $x $yb x
    column $x $ya $yb
    add_track_x $name_a $net_a $x
    add_track_x $name_b $net_b $x
}

# via2 and via3 stacked on a metal2 column
proc upper_vias {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.21}] [expr {$x + 0.19}] [expr {$y + 0.21}]
    rect via2   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# MIM decoupling cap centred on the top plate's via strip at (x, y): top
# plate to a track of the band, bottom plate to a rail. Offsets are those
# of the kit's generator for a W x L cell.
proc decap {name x y net rail} {
    lassign [kind_size decap] type width length
    place decap $x $y
    set xt [expr {$x - 0.73}]
    set yt [expr {$y + $length / 2.0 + 1.8}]
    rect metal4 [expr {$xt - 0.25}] $y [expr {$xt + 0.25}] [expr {$yt + 0.25}]
    upper_vias $xt $yt
    set track [target_y $name $net]
    column $xt $yt $track
    via $xt $track x
    add_track_x $name $net $xt

    set xb [expr {$x + $width / 2.0 + 1.6}]
    rect metal3 [expr {$x + $width / 2.0 + 0.8}] [expr {$y - 0.25}] [expr {$xb + 0.25}] [expr {$y + 0.25}]
    rect metal2 [expr {$xb - 0.19}] [expr {$y - 0.21}] [expr {$xb + 0.19}] [expr {$y + 0.21}]
    rect via2   [expr {$xb - 0.16}] [expr {$y - 0.16}] [expr {$xb + 0.16}] [expr {$y + 0.16}]
    set rail_y [target_y $name $rail]
    column $xb $y $rail_y
    via $xb $rail_y x
}

proc draw_tracks {name} {
    global band tracks
    set segments {}
    foreach entry [array names tracks $name,*] {
        set net [lindex [split $entry ,] 1]
        set xs [lsort -real $tracks($entry)]
        set x1 [expr {[lindex $xs 0] - 0.19}]
        set x2 [expr {[lindex $xs end] + 0.19}]
        set y [target_y $name $net]
        rect metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
        lappend segments [list [target_u $name $net] $x1 $x2 $net]
    }

    # tile-local nets share a level and must stay apart
    foreach segment $segments {
        lassign $segment level x1 x2 net
        foreach other $segments {
            lassign $other level_o x1_o x2_o net_o
            if {$net_o ne $net && abs($level_o - $level) < 0.4 && $x1 < $x2_o + 0.14 && $x1_o < $x2 + 0.14} {
                error "tracks $net and $net_o touch in band $name"
            }
        }
    }
}

# rails with their taps, and the n-well of the P row
proc draw_rails {name left} {
    global band tap_pitch rail_half
    set x0 $band($name,x0)
    set x1 $band($name,x1)
    set rails [list vss [band_y $name 0] psubdiff psubdiffcont]
    if {$band($name,pw) > 0} {
        lappend rails vdd [band_y $name $band($name,uv)] nsubdiff nsubdiffcont
        set bottom [band_y $name [expr {$band($name,up) - $band($name,pw) / 2.0 - 0.62}]]
        set top [band_y $name [expr {$band($name,uv) + 0.45}]]
        rect nwell [expr {$x0 - 0.2}] $bottom [expr {$x1 + 0.2}] $top
    }
    foreach {net y diffusion contact} $rails {
        rect metal1 $left [expr {$y - $rail_half}] [expr {$x1 + 0.3}] [expr {$y + $rail_half}]
        rect $diffusion [expr {$x0 + 0.1}] [expr {$y - 0.21}] [expr {$x1 - 0.1}] [expr {$y + 0.21}]
        set count [expr {int(($x1 - $x0 - 0.6) / $tap_pitch)}]
        set first [expr {$x0 + 0.3}]
        set last [expr {$first + $count * $tap_pitch}]
        rect locali [expr {$first - 0.1}] [expr {$y - 0.085}] [expr {$last + 0.27}] [expr {$y + 0.085}]
        for {set i 0} {$i <= $count} {incr i} {
            set xc [expr {$first + $i * $tap_pitch}]
            rect $contact $xc [expr {$y - 0.085}] [expr {$xc + 0.17}] [expr {$y + 0.085}]
            rect viali $xc [expr {$y - 0.085}] [expr {$xc + 0.17}] [expr {$y + 0.085}]
        }
    }
}

proc port_label {name net text number} {
    global tracks
    set x [expr {[lindex [lsort -real $tracks($name,$net)] 0] - 0.17}]
    set y [target_y $name $net]
    box [um $x] [um $y] [um $x] [um $y]
    label $text c metal1
    if {$number > 0} { port make $number }
}

# y range of a band from its vss rail to its far edge
proc band_span {name} {
    global band
    set a [band_y $name -0.3]
    set b [band_y $name $band($name,top)]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

# ============================================================================
# Ring, starve bands and phase latches
# ============================================================================
# Each ring tile holds a stage's switch pair between its load and the latch
# input inverter, so the node's own terminals sit symmetric about the switch
# gate and every two-tile hop gives one node length. The starve units sit in
# two P bands above and two N bands below the ring, two units a tile each,
# which keeps the tile at the switch pitch. Each latch body sits beyond the
# starve bands, even positions below and odd positions above, and takes the
# input inverter's output on one column through the starve bands' gaps.

set buffer_slots {
    {{buf_p vdd dm.1 cb2}      {buf_n vss dm.1 cb2}}
    {{buf_p vdd cb2 ring_clk}  {buf_n vss cb2 ring_clk}}
}

proc stage_slots {k previous pad} {
    set source [expr {$k == 1 ? "nm.1" : "ns.$k"}]
    return [list \
        [list "load_p vdd r$k dm.$k"          "load_n vss r$k dm.$k"] \
        [list "switch_p ps.$k r$previous r$k" "switch_n $source r$previous r$k"] \
        [list "in_p vdd r$k dn.$k"            "in_n vss r$k dn.$k"] \
        [list gap $pad]]
}

proc starve_slots {k row gap} {
    global band_units
    set slots {}
    for {set i 0} {$i < $band_units} {incr i} {
        if {$row eq "p"} {
            lappend slots [list "starve_p vdd ibp ps.$k" -]
        } else {
            lappend slots [list - "starve_n vss ibn ns.$k"]
        }
    }
    lappend slots [list gap $gap]
    return $slots
}

proc latch_slots {k} {
    return [list \
        [list gap $::drop_slot] \
        [list "pass_p dn.$k hold m.$k" -] \
        [list - "pass_n dn.$k hb.$k m.$k"] \
        [list "hold_p vdd hold hb.$k" "hold_n vss hold hb.$k"] \
        [list "out_p vdd m.$k q.$k"   "out_n vss m.$k q.$k"] \
        [list "keep_p vdd q.$k f.$k"  "keep_n vss q.$k f.$k"] \
        [list "pass_p f.$k hb.$k m.$k" -] \
        [list - "pass_n f.$k hold m.$k"]]
}

proc slots_width {slots} {
    set width 0
    foreach slot $slots { set width [expr {$width + [slot_width $slot]}] }
    return $width
}

# tile pitch: the ring's three slots, or two starve units with room for
# the latch and second-band links, whichever is wider
set load_width   [slot_width {{load_p - - -} -}]
set switch_width [slot_width {{switch_p - - -} -}]
set starve_width [slot_width {{starve_p - - -} -}]
set x_load   [expr {$load_width / 2.0}]
set x_switch [expr {$load_width + $switch_width / 2.0}]
set x_in     [expr {$load_width + $switch_width + [slot_width {{in_p - - -} -}] / 2.0}]
if {abs(($x_switch - $x_load) - ($x_in - $x_switch)) > 0.001} { error "load and input inverter differ in width" }
set x_link   [expr {max($x_in, $x_switch + $starve_width / 2.0 - 0.2 + $link_space)}]
set x_second [expr {$x_link + $link_space + 0.1}]
set tile [ongrid [expr {max($x_in + [slot_width {{in_p - - -} -}] / 2.0,
    $x_second + $link_space - 0.2 - $x_switch + 1.5 * $starve_width) + 0.0}]]
set tile [expr {ceil($tile / 0.05) * 0.05}]
set ring_pad [expr {$tile - ($x_in + [slot_width {{in_p - - -} -}] / 2.0)}]
set starve_start [expr {$x_switch - 1.5 * $starve_width}]
set starve_gap [expr {$tile - $band_units * $starve_width}]
if {$x_link != $x_in} { error "latch link off the input inverter's gate" }

set i 0
foreach k $stage_order {
    set position($k) $i
    incr i
}

# ring band: buffer, the enable pair of stage 1, tiles
new_band ring 0 1 {} {ps dm en dnp} {dnn ns nm}
add_slots ring 0 $buffer_slots
set enable_x [lindex [add_slots ring $band(ring,x1) \
    {{{enable_p ps.1 en r1} {enable_n ns.1 en nm.1}}}] 0]
set tile_x0 $band(ring,x1)

proc tile_x {k} {
    global tile_x0 position tile
    return [expr {$tile_x0 + $position($k) * $tile}]
}

foreach name {sp1 sp2} { new_band $name 0 -1 {ibp} {ps} {} }
foreach name {sn1 sn2} { new_band $name 0 -1 {ibn} {} {ns} }
new_band latch_lo 0 -1 {dn hold hb m q f}
new_band latch_hi 0 1 {dn hold hb m q f}

for {set k 1} {$k <= $stages} {incr k} {
    set previous [expr {$k == 1 ? $stages : $k - 1}]
    set x [tile_x $k]
    add_slots ring $x [stage_slots $k $previous $ring_pad]
    foreach name {sp1 sp2} { add_slots $name [expr {$x + $starve_start}] [starve_slots $k p $starve_gap] }
    foreach name {sn1 sn2} { add_slots $name [expr {$x + $starve_start}] [starve_slots $k n $starve_gap] }
    set side [expr {$position($k) % 2 ? "hi" : "lo"}]
    set latch_of($k) latch_$side
    set alias(ring,dn.$k) [expr {$side eq "hi" ? "dnp" : "dnn"}]
    add_slots latch_$side [expr {$x + $x_in - $drop_slot / 2.0}] [latch_slots $k]
}

# node tracks: own terminals from the load gate (stage 1: the enable
# drain) to the input inverter's gate, and the next stage's switch gate
# two tiles away. One-tile hops are drawn two tiles long, so every node
# carries the same wire.
set spans {}
set rise [expr {$x_switch - $x_load}]
for {set k 1} {$k <= $stages} {incr k} {
    set next [expr {$k == $stages ? 1 : $k + 1}]
    set step [expr {$position($next) - $position($k)}]
    set own [tile_x $k]
    if {$step > 0} {
        set x_lo [expr {$own + $x_load}]
    } elseif {$step == -2 || $position($k) >= 2} {
        set x_lo [expr {$own - 2 * $tile + $x_switch}]
    } else {
        set x_lo [expr {$own - $tile + $x_switch}]
    }
    set x_hi [expr {$x_lo + 2 * $tile + $rise}]
    if {$k == 1} { set x_lo [expr {min($x_lo, $enable_x + $switch_width / 2.0 - 0.2)}] }
    add_track_x ring r$k $x_lo
    add_track_x ring r$k $x_hi
    lappend spans [list $x_lo $x_hi r$k]
}
set buffer_width [slot_width {{buf_p - - -} -}]
lappend spans [list [expr {$buffer_width - 0.2}] [expr {1.5 * $buffer_width}] cb2]
lappend spans [list [expr {2 * $buffer_width - 0.2}] [expr {2 * $buffer_width - 0.2}] ring_clk]

# node tracks end to end share a level
set ends {}
foreach entry [lsort -real -index 0 $spans] {
    lassign $entry x_lo x_hi net
    set level -1
    for {set i 0} {$i < [llength $ends]} {incr i} {
        if {[lindex $ends $i] + 0.8 <= $x_lo} { set level $i; break }
    }
    if {$level < 0} {
        set level [llength $ends]
        lappend ends $x_hi
    } else {
        lset ends $level $x_hi
    }
    set alias(ring,$net) node$level
}
set node_levels {}
for {set i 0} {$i < [llength $ends]} {incr i} { lappend node_levels node$i }
set band(ring,levels) $node_levels

# ----------------------------------------------------------------------------
# Band heights, stacked from the ring outwards
# ----------------------------------------------------------------------------
# Facing vdd rails lie 0.9 um apart so their n-wells merge.

foreach name {ring sp1 sp2 sn1 sn2 latch_lo latch_hi} { band_geometry $name }

set ring_vdd [band_y ring $band(ring,uv)]
set band(sp1,base) [expr {$ring_vdd + 0.9 + $band(sp1,uv)}]
set band(sp2,base) [expr {$band(sp1,base) + $band_gap + $band(sp2,uv)}]
set band(latch_hi,base) [expr {$band(sp2,base) + $vss_gap}]
set band(sn1,base) [expr {-$vss_gap}]
set band(sn2,base) [expr {[lindex [band_span sn1] 0] - $edge_gap}]
set band(latch_lo,base) [expr {[lindex [band_span sn2] 0] - $edge_gap}]

# ============================================================================
# DAC switches, mirrors and ring_bias
# ============================================================================

set latch_top [band_y latch_hi $band(latch_hi,uv)]
new_band periphery [expr {$latch_top + $band_gap}] 1 \
    {iref nb idac ibp ibn d0 d1 d2 d3 d4 nu x0 x1 x2 x3 x4}

# DAC reference pair in the order diode, copy, copy, diode
set slots {}
set half [expr {$dac_mirror / 2}]
foreach drain [concat [lrepeat $half iref] [lrepeat $dac_mirror nb] [lrepeat [expr {$dac_mirror - $half}] iref]] {
    lappend slots [list "mirror_p vdd iref $drain" -]
}
lappend slots {- {dswitch_n nu vdd idac}}
for {set i 0} {$i < $dac_bits} {incr i} { lappend slots [list - "dswitch_n x$i d$i idac"] }
lappend slots {gap 2.0}

# ring_bias: the diode amid its scaled copy, then the nfet pair
# interleaved in common centroid with the ibp diode over the copy's units
for {set i 0} {$i < $bias_units} {incr i} {
    if {$i == $bias_units / 2} { lappend slots {{scale_p vdd idac idac} -} }
    lappend slots {{scale_p vdd idac ibn} -}
}
foreach unit [lrepeat [expr {$bias_units / 2}] diode copy copy diode] {
    if {$unit eq "diode"} {
        lappend slots {- {bias_n vss ibn ibn}}
    } else {
        lappend slots {{bias_p vdd ibp ibp} {bias_n vss ibn ibp}}
    }
}
add_slots periphery 0 $slots
band_geometry periphery

# starve gate decoupling beside ring_bias
set decap_width [lindex [kind_size decap] 1]
set decap_x [expr {$band(periphery,x1) + 2.0 + $decap_width / 2.0}]
set decap_y [band_y periphery [expr {($band(periphery,un) + $band(periphery,up)) / 2.0}]]
set band(periphery,x1) [expr {$decap_x + 1.5 * $decap_width + 7.0}]

# ============================================================================
# DAC unit array
# ============================================================================
# Units are placed in point-symmetric pairs from the centre outwards, each
# group taking pairs in turn by its remaining share, so every group has its
# centroid at the centre. A group's odd unit takes a central place. Free
# places and one unit at each row end are dummies with all terminals on vss.

proc centroid_array {groups rows columns} {
    set places {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set dy [expr {($r - ($rows - 1) / 2.0) * 2.0}]
            set dx [expr {$c - ($columns - 1) / 2.0}]
            lappend places [list [expr {$dx * $dx + $dy * $dy}] $r $c]
        }
    }
    set places [lsort -real -index 0 $places]
    array set owner {}

    # odd units, smallest group first
    set odd {}
    foreach {net count} $groups { if {$count % 2} { lappend odd [list $count $net] } }
    foreach entry [lsort -integer -index 0 $odd] {
        foreach place $places {
            lassign $place distance r c
            if {![info exists owner($r,$c)]} { set owner($r,$c) [lindex $entry 1]; break }
        }
    }

    # pairs
    set pairs {}
    foreach place $places {
        lassign $place distance r c
        set rm [expr {$rows - 1 - $r}]
        set cm [expr {$columns - 1 - $c}]
        if {[info exists owner($r,$c)] || [info exists owner($rm,$cm)]} continue
        if {$r == $rm && $c == $cm} continue
        set owner($r,$c) pending
        set owner($rm,$cm) pending
        lappend pairs [list $r $c $rm $cm]
    }
    foreach {net count} $groups {
        set total($net) [expr {$count / 2}]
        set left($net) $total($net)
    }
    foreach pair $pairs {
        set best ""
        set share 0
        foreach {net count} $groups {
            if {$total($net) == 0} continue
            set ratio [expr {double($left($net)) / $total($net)}]
            if {$ratio > $share} { set share $ratio; set best $net }
        }
        lassign $pair r c rm cm
        if {$best eq ""} { set best vss } else { incr left($best) -1 }
        set owner($r,$c) $best
        set owner($rm,$cm) $best
    }
    foreach {net count} $groups {
        if {$left($net) > 0} { return {} }
    }
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        set row {}
        for {set c 0} {$c < $columns} {incr c} {
            lappend row [expr {[info exists owner($r,$c)] ? $owner($r,$c) : "vss"}]
        }
        lappend result $row
    }
    return $result
}

set total_units 0
foreach {net count} $dac_units { incr total_units $count }
set columns [expr {int(ceil(double($total_units) / $dac_rows))}]
set array {}
for {set attempt 0} {$attempt < 8 && $array eq {}} {incr attempt} {
    set array [centroid_array $dac_units $dac_rows $columns]
    if {$array eq {}} { incr columns }
}
if {$array eq {}} { error "no common-centroid array for $dac_units" }

set dac_levels {nb nu}
for {set i 0} {$i < $dac_bits} {incr i} { lappend dac_levels x$i }
set base [expr {[band_y periphery $band(periphery,uv)] + $band_gap}]
set dac_bands {}
set r 0
foreach row $array {
    set name dac$r
    new_band $name $base 1 $dac_levels
    set slots [list {- {unit_n vss vss vss}}]
    foreach net $row {
        if {$net eq "vss"} {
            lappend slots {- {unit_n vss vss vss}}
        } else {
            lappend slots [list - "unit_n vss nb $net"]
        }
    }
    lappend slots {- {unit_n vss vss vss}}
    add_slots $name 0 $slots
    band_geometry $name
    lappend dac_bands $name
    set base [expr {[band_y $name $band($name,top)] + $band_gap}]
    incr r
}

# ============================================================================
# Devices, links and spine
# ============================================================================

set all_bands [list latch_lo sn2 sn1 ring sp1 sp2 latch_hi periphery {*}$dac_bands]
foreach name $all_bands { draw_devices $name }

# starve links at the switch gate and the second band's gap, latch links
# at the input inverter's gate
for {set k 1} {$k <= $stages} {incr k} {
    set x [tile_x $k]
    link [expr {$x + $x_switch}] ring ps.$k sp1 ps.$k
    link [expr {$x + $x_second}] sp1 ps.$k sp2 ps.$k
    link [expr {$x + $x_switch}] ring ns.$k sn1 ns.$k
    link [expr {$x + $x_second}] sn1 ns.$k sn2 ns.$k
    link [expr {$x + $x_in}] ring dn.$k $latch_of($k) dn.$k
}
decap periphery $decap_x $decap_y ibp vdd
decap periphery [expr {$decap_x + $decap_width + 4.0}] $decap_y ibn vss

# hold column right of the ring and latch bands. Beside the left spine it
# ran along ibn and kicked every stage's starve bias at each hold edge.
set hold_x [expr {max($band(latch_lo,x1), $band(latch_hi,x1)) + 1.0}]
link $hold_x latch_lo hold latch_hi hold

# spine columns left of the bands join rails and shared nets
set spine_nets {vdd vss ibp ibn nb nu}
for {set i 0} {$i < $dac_bits} {incr i} { lappend spine_nets x$i }
set i 0
foreach net $spine_nets {
    set x [expr {-1.0 - $i * $spine_pitch}]
    set ys {}
    foreach name $all_bands {
        if {$net eq "vdd" && $band($name,pw) == 0} continue
        if {$net ni {vdd vss} && ![info exists tracks($name,$net)]} continue
        set y [target_y $name $net]
        via $x $y x
        add_track_x $name $net $x
        lappend ys $y
    }
    if {[llength $ys] > 1} {
        column $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
    incr i
}
set spine_left [expr {-1.0 - $i * $spine_pitch}]

foreach name $all_bands {
    draw_tracks $name
    draw_rails $name $spine_left
}

# ============================================================================
# Ports
# ============================================================================

set number 1
foreach {name net text} {
    ring en en  periphery d0 d0  periphery d1 d1  periphery d2 d2
    periphery d3 d3  periphery d4 d4  periphery iref iref  latch_lo hold hold
} {
    port_label $name $net $text $number
    incr number
}
for {set k 1} {$k <= $stages} {incr k} {
    port_label $latch_of($k) q.$k q$k $number
    incr number
}
port_label ring ring_clk ring_clk $number
incr number
foreach net {vdd vss} {
    set y [expr {$net eq "vdd" ? [band_y ring $band(ring,uv)] : [band_y ring 0]}]
    box [um [expr {$spine_left + 0.1}]] [um [expr {$y - 0.2}]] [um [expr {$spine_left + 0.5}]] [um [expr {$y + 0.2}]]
    label $net c metal1
    port make $number
    incr number
}

# inner nets named for the extraction
foreach {name net} {ring r1 ring r2 ring r3 ring r4 ring r5 ring r6 ring r7 sp1 ibp sn1 ibn periphery idac} {
    port_label $name $net $net 0
}

# ============================================================================
# Check and save
# ============================================================================

select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "core.tcl: DRC errors [expr {$errors eq {} ? 0 : $errors}]"
foreach {why boxes} [drc listall why] {
    puts [format "  %5d  %s  first at %s" [llength $boxes] $why [lindex $boxes 0]]
}
save wetick_core
foreach child [cellname list children wetick_core] {
    load $child
    save $child
}
load wetick_core
gds write wetick_core.gds
quit -noprompt
