# Placement and wiring procedures shared by the quadgen layout scripts (Magic, SKY130)

namespace eval lay {
    variable scratch ""
    variable root ""
}

# Session
# Every generated device cell is written once to the scratch folder, where its metal is read back.
proc lay::start {scratch_folder} {
    variable scratch
    variable root
    set root [pwd]
    set scratch [file normalize $scratch_folder]
    file mkdir $scratch
    cd $scratch
    drc off
    snap internal
    crashbackups stop
}

proc lay::new_cell {name} {
    cellname delete $name
    cellname create $name
    load $name
    select clear
}

# Relative paths are taken from the folder where lay::start was called.
proc lay::write_gds {cell path} {
    variable root
    set path [file join $root $path]
    load $cell
    file mkdir [file dirname $path]
    gds write $path
}

# Units
proc lay::um {value} {
    return [expr {round($value * 200.0)}]i
}

proc lay::box_um {x1 y1 x2 y2} {
    box [lay::um [expr {min($x1, $x2)}]] [lay::um [expr {min($y1, $y2)}]] \
        [lay::um [expr {max($x1, $x2)}]] [lay::um [expr {max($y1, $y2)}]]
}

proc lay::paint_um {layer x1 y1 x2 y2} {
    lay::box_um $x1 $y1 $x2 $y2
    paint $layer
}

# Generated device geometry
# Saves a cell to the scratch folder if it is not there yet and returns its text and its unit in um.
proc lay::read_cell {cell {fresh 0}} {
    variable scratch
    set path [file join $scratch $cell.mag]
    if {$fresh || ![file exists $path]} {
        set current [cellname list self]
        load $cell
        save $path
        load $current
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set unit 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> numerator denominator]} {
        set unit [expr {0.01 * $numerator / double($denominator)}]
    }
    return [list $text $unit]
}

# Rectangles of one layer of a cell, in um about its origin
proc lay::cell_rects {cell layer} {
    lassign [lay::read_cell $cell] text unit
    set rects {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    return $rects
}

# Labels of a finished cell: a dict of name to label centre {x y} in um about its origin
proc lay::cell_labels {cell} {
    lassign [lay::read_cell $cell 1] text unit
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^[rf]label \S+ (?:\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> x1 y1 x2 y2 name]} {
            dict set found $name [list [expr {($x1 + $x2) * $unit / 2.0}] [expr {($y1 + $y2) * $unit / 2.0}]]
        }
    }
    return $found
}

# Merges touching rectangles of one layer into separate shapes, returned as bounding boxes.
proc lay::shapes {rects} {
    set groups {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set joined [list $rect]
        set others {}
        foreach group $groups {
            lassign $group gx1 gy1 gx2 gy2
            if {$gx1 <= $x2 && $x1 <= $gx2 && $gy1 <= $y2 && $y1 <= $gy2} {
                lappend joined $group
            } else {
                lappend others $group
            }
        }
        set bx1 $x1; set by1 $y1; set bx2 $x2; set by2 $y2
        foreach member $joined {
            lassign $member mx1 my1 mx2 my2
            set bx1 [expr {min($bx1, $mx1)}]; set by1 [expr {min($by1, $my1)}]
            set bx2 [expr {max($bx2, $mx2)}]; set by2 [expr {max($by2, $my2)}]
        }
        set groups [concat $others [list [list $bx1 $by1 $bx2 $by2]]]
    }
    return $groups
}

proc lay::center {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Maps a point of a device cell into the parent for an orientation (N, FN, S, FS) at origin x y.
proc lay::transform {point orient x y} {
    lassign $point px py
    switch -- $orient {
        N  { return [list [expr {$x + $px}] [expr {$y + $py}]] }
        FN { return [list [expr {$x - $px}] [expr {$y + $py}]] }
        S  { return [list [expr {$x - $px}] [expr {$y - $py}]] }
        FS { return [list [expr {$x + $px}] [expr {$y - $py}]] }
    }
    error "unknown orientation $orient"
}

proc lay::orient_word {orient} {
    return [dict get {N 0 FN h S 180 FS v} $orient]
}

# Instances
# Places a cell with its origin at x y (um) and names the instance.
proc lay::place_cell {cell name x y {orient N}} {
    select clear
    lay::box_um $x $y $x $y
    set word [lay::orient_word $orient]
    if {$word eq "0"} {
        getcell $cell child 0 0 parent [lay::um $x] [lay::um $y]
    } else {
        getcell $cell $word child 0 0 parent [lay::um $x] [lay::um $y]
    }
    identify $name
    select clear
}

# Places a kit device centred at x y (um) and returns its terminals as a dict of point lists (um):
#   MOSFET  d s g b        (metal1; s and d alternate from the left, g holds both gate rows)
#   res     p n b          (metal1; p is the upper head)
#   MIM     top bottom     (metal4 over the top plate, metal4 column on the bottom plate)
# Parameters follow Magic's generator, where a MOSFET's w is one finger's width.
proc lay::place_device {model name x y args} {
    set orient N
    if {[dict exists $args orient]} {
        set orient [dict get $args orient]
        dict unset args orient
    }
    switch -glob -- $model {
        *fet* {
            set args [dict merge {guard 1 viagb 100 viagt 0 viagl 0 viagr 0} $args]
        }
        *res_high_po* {
            set args [dict merge {guard 1 viagb 100} $args]
        }
    }
    set cell [magic::gencell_makecell sky130::$model {*}$args]
    lay::place_cell $cell $name $x $y $orient

    set result [dict create cell $cell]
    switch -glob -- $model {
        *fet* {
            set gates {}
            set strips {}
            set body {}
            foreach shape [lay::shapes [lay::cell_rects $cell metal1]] {
                lassign $shape x1 y1 x2 y2
                set point [lay::transform [lay::center $shape] $orient $x $y]
                if {[lay::is_ring $cell $shape]} {
                    lappend body $point
                } elseif {$y2 - $y1 > 0.4 && $x2 - $x1 < 0.6} {
                    lappend strips [list [lindex [lay::center $shape] 0] $point]
                } else {
                    lappend gates $point
                }
            }
            set strips [lsort -real -index 0 $strips]
            set source {}
            set drain {}
            set k 0
            foreach strip $strips {
                if {$k % 2 == 0} { lappend source [lindex $strip 1] } else { lappend drain [lindex $strip 1] }
                incr k
            }
            dict set result s $source
            dict set result d $drain
            dict set result g $gates
            dict set result b $body
        }
        *res_high_po* {
            set heads {}
            set body {}
            foreach shape [lay::shapes [lay::cell_rects $cell metal1]] {
                if {[lay::is_ring $cell $shape]} {
                    lappend body [lay::transform [lay::center $shape] $orient $x $y]
                } else {
                    lappend heads [list [lindex [lay::center $shape] 1] [lay::transform [lay::center $shape] $orient $x $y]]
                }
            }
            set heads [lsort -real -decreasing -index 0 $heads]
            dict set result p [list [lindex $heads 0 1]]
            dict set result n [list [lindex $heads end 1]]
            dict set result b $body
        }
        *cap_mim* {
            set plate {}
            foreach shape [lay::shapes [lay::cell_rects $cell mimcapcontact]] {
                lappend plate [lay::transform [lay::center $shape] $orient $x $y]
            }
            set contacts {}
            foreach shape [lay::shapes [lay::cell_rects $cell via3]] {
                lappend contacts [lay::transform [lay::center $shape] $orient $x $y]
            }
            dict set result top $plate
            dict set result bottom $contacts
        }
    }
    return $result
}

# Whether a metal1 shape sits on the guard ring's tap contacts
proc lay::is_ring {cell shape} {
    lassign $shape x1 y1 x2 y2
    foreach layer {psubdiffcont nsubdiffcont} {
        foreach rect [lay::cell_rects $cell $layer] {
            lassign $rect rx1 ry1 rx2 ry2
            if {$rx1 < $x2 && $x1 < $rx2 && $ry1 < $y2 && $y1 < $ry2} {
                return 1
            }
        }
    }
    return 0
}

proc lay::terminal {device term {index 0}} {
    return [lindex [dict get $device $term] $index]
}

# Wiring
# Draws a path of straight segments through points {x y} on a metal, width in um.
proc lay::wire {layer width points} {
    set half [expr {$width / 2.0}]
    set previous ""
    foreach point $points {
        if {$previous ne ""} {
            lassign $previous x1 y1
            lassign $point x2 y2
            lay::paint_um $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
        }
        set previous $point
    }
}

# Via stack between two metals at a point. Each metal gets a pad that meets its enclosure and area rules,
# narrow in x where the rules allow so that a via fits on a finger, and each cut is Magic's contact type
# at its drawn size. Width and height stretch the pads.
proc lay::via {from to point {width 0} {height 0}} {
    set names {li metal1 metal2 metal3 metal4 metal5}
    set cuts {mcon via1 via2 via3 via4}
    set cut_size {0.17 0.26 0.28 0.32 1.18}
    set below {{0.17 0.35} {0.32 0.38} {0.45 0.45} {0.5 0.5} {1.56 1.56}}
    set above {{0.23 0.37} {0.32 0.38} {0.5 0.5} {0.5 0.5} {2.0 2.0}}
    set first [lsearch $names [lay::layer_name $from]]
    set last [lsearch $names [lay::layer_name $to]]
    if {$first > $last} { lassign [list $first $last] last first }
    lassign $point x y
    for {set level $first} {$level < $last} {incr level} {
        foreach layer [list [lindex $names $level] [lindex $names $level+1]] \
                size [list [lindex $below $level] [lindex $above $level]] {
            set w [expr {max($width, [lindex $size 0]) / 2.0}]
            set h [expr {max($height, [lindex $size 1]) / 2.0}]
            lay::paint_um $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
        }
        set half [expr {[lindex $cut_size $level] / 2.0}]
        lay::paint_um [lindex $cuts $level] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc lay::layer_name {layer} {
    switch -- $layer {
        li - locali { return li }
        m1 - metal1 { return metal1 }
        m2 - metal2 { return metal2 }
        m3 - metal3 { return metal3 }
        m4 - metal4 { return metal4 }
        m5 - metal5 { return metal5 }
    }
    error "unknown metal $layer"
}

# Ports
# Labels a port on a metal at a point, over a small square of that metal.
proc lay::pin {name layer point {size 0.3}} {
    set layer [lay::layer_name $layer]
    lassign $point x y
    set half [expr {$size / 2.0}]
    lay::paint_um $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    label $name c $layer
    port make
}

# Checks
# Runs Magic's full DRC on a cell and prints each rule that fails with its count and first place (um).
# Write the GDS first: after a full DRC, Magic's GDS output loses the resistor implant (86/20).
proc lay::drc_report {cell} {
    load $cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set total 0
    foreach {why places} [drc listall why] {
        set first [lindex $places 0]
        set where [lmap value $first {expr {$value / 200.0}}]
        puts "drc: $why ([llength $places]) at $where"
        incr total [llength $places]
    }
    puts "drc: $cell has $total errors"
    return $total
}

# A cell script run alone draws its cell, writes its GDS and reports DRC; any error exits non-zero.
proc lay::run_alone {cell} {
    if {[info exists ::quadgen_top]} return
    if {[catch {
        lay::start build/layout/$cell
        draw_$cell
        lay::write_gds $cell build/gds/$cell.gds
        lay::drc_report $cell
    }]} {
        puts stderr "$cell.tcl: $::errorInfo"
        exit 1
    }
    quit -noprompt
}
