#!/usr/bin/env tclsh
# ============================================================================
# schematic_image.tcl  datasheet pictures of leaf schematics
# ============================================================================

# Usage: schematic_image.tcl CELL ...   (writes doc/schematic_CELL.png)
#
# Set-up: rsvg-convert comes from Debian's librsvg2-bin
# (apt-get install librsvg2-bin). xschem writes PNG and PDF only with a
# display, so the picture goes through its SVG export, and ImageMagick's
# convert cannot read that SVG.

set cells $argv
if {[llength $cells] == 0} {
    puts stderr "usage: schematic_image.tcl CELL ..."
    exit 2
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "schematic_image.tcl: PDK_ROOT is not set"
    exit 2
}
foreach tool {xschem rsvg-convert} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "schematic_image.tcl: $tool not found (rsvg-convert: apt-get install librsvg2-bin)"
        exit 1
    }
}

# xschem needs its own folder under HOME, or it may exit without output
if {![info exists env(HOME)] || $env(HOME) eq ""} {
    set env(HOME) [file normalize build/home]
}
file mkdir [file join $env(HOME) .xschem]

set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
set folder build/images
file mkdir $folder

# ----------------------------------------------------------------------------
# Picture size
# ----------------------------------------------------------------------------
# The SVG gets the aspect of the drawing itself, so the picture has no empty
# band above and below a wide cell.

proc extent {schematic} {
    set handle [open $schematic]
    set text [read $handle]
    close $handle
    set xs {}
    set ys {}
    foreach line [split $text \n] {
        if {[regexp {^N (\S+) (\S+) (\S+) (\S+) } $line -> x1 y1 x2 y2]} {
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        } elseif {[regexp {^[CT] \{[^\}]*\} (\S+) (\S+) } $line -> x y]} {
            lappend xs $x
            lappend ys $y
        }
    }
    if {[llength $xs] == 0} {
        error "$schematic holds no drawing"
    }
    set width  [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs] + 300}]
    set height [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys] + 200}]
    return [list $width $height]
}

# ----------------------------------------------------------------------------
# Export
# ----------------------------------------------------------------------------

set status 0
foreach cell $cells {
    set schematic [file join xschem $cell.sch]
    set svg [file join $folder $cell.svg]
    set png [file join doc schematic_$cell.png]
    if {![file exists $schematic]} {
        puts stderr "schematic_image.tcl: no $schematic"
        set status 1
        continue
    }
    lassign [extent $schematic] width height
    set svg_width 1800
    set svg_height [expr {max(300, round($svg_width * $height / double($width)))}]
    file delete -force $svg $png

    if {[catch {exec xschem -x -q --rcfile $rcfile \
            --tcl {set dark_colorscheme 0; set undo_type memory} \
            --command "xschem zoom_full; xschem print svg [file normalize $svg] $svg_width $svg_height" \
            $schematic 2>@1} output]} {
        puts stderr "schematic_image.tcl: xschem failed on $schematic\n$output"
        set status 1
        continue
    }
    if {![file exists $svg] || [file size $svg] == 0} {
        puts stderr "schematic_image.tcl: no SVG written for $schematic"
        set status 1
        continue
    }
    if {[catch {exec rsvg-convert -b white -w 900 $svg -o $png 2>@1} output]} {
        puts stderr "schematic_image.tcl: rsvg-convert failed on $svg\n$output"
        set status 1
        continue
    }
    if {![file exists $png] || [file size $png] == 0} {
        puts stderr "schematic_image.tcl: no picture written for $cell"
        set status 1
        continue
    }
    puts [format "%-28s %6.1f kB" $png [expr {[file size $png] / 1000.0}]]
}
exit $status
