# limiter: preamplifier, current-steering stages and self-biased inverter chains for one complementary pair

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval limiter {
    variable count 0
    variable made
    array set made {}

    # Columns of the left half (um); the right half is its mirror image about x = 0
    variable pair_edge -4.3
    variable load_x -12.5
    variable track {-15.3 -16.3}
    variable cap_right -17.7
    variable bias_x -29.1
    variable vss_x -31.7
    variable vdd_x -33.4
    variable trunk 1.4

    # vb and vs cross the axis below the preamplifier
    variable vb_level -1.8
    variable vs_level -2.6

    # Row bases, from the preamplifier up
    variable row_base
    array set row_base {p 0.0 s1 13.75 s2 25.45 s3 37.15 s4 48.85 i1 65.4 i2 82.15 d 98.9}
    variable row_top
    array set row_top {p 13.0 s1 24.75 s2 36.45 s3 48.15 s4 64.65 i1 81.4 i2 98.15 d 113.4}
    variable bottom -15.5
    variable top 114.1
}

# Devices
proc limiter::cell {model args} {
    variable made
    set key [list $model {*}$args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$model {*}$args]
    }
    return $made($key)
}

# Places a cell with its origin at x y and returns its bounding box (um).
proc limiter::place {cell x y {orient N}} {
    variable count
    incr count
    set parent [cellname list self]
    lay::place_cell $cell ${parent}_$count $x $y $orient
    return [lmap value [box values] {expr {[string trimright $value i] / 200.0}}]
}

# A MOSFET from the generator, with its own metal2 buses over the source and drain strips and its gates
# strapped in metal1. Sources take the even strips counted from the left. At 0.15 um length the fingers take
# their gate contacts in turn from the top and bottom rows, so both rows are strapped and joined by a metal1
# column beside the device (gate_side -1 or 1).
proc limiter::mos {model w l nf x y args} {
    set options [dict merge {source -1.0 drain 1.0 gate_side -1} $args]
    set pfet [string match *pfet* $model]
    set ring [expr {$pfet ? {viagt 100 viagb 0} : {viagb 100 viagt 0}}]
    set cell [limiter::cell $model w $w l $l nf $nf guard 1 {*}$ring viagl 0 viagr 0]
    lassign [limiter::place $cell $x $y] x1 y1 x2 y2
    set half_width [expr {($x2 - $x1) / 2.0}]
    set result [dict create]

    set pitch [expr {$l < 0.3 ? 0.48 : 0.79}]
    set pad [expr {$l < 0.3 ? 0.29 : 0.46}]
    set offset [expr {$w / 2.0 + ($pfet ? 0.32 : 0.275)}]
    set alternate [expr {$l < 0.3 && $nf > 1}]

    # Source and drain buses
    foreach term {source drain} parity {0 1} {
        set bus_y [expr {$y + [dict get $options $term]}]
        set strips {}
        for {set i $parity} {$i <= $nf} {incr i 2} {
            set strip_x [expr {$x + ($i - $nf / 2.0) * $pitch}]
            lappend strips $strip_x
            lay::via metal1 metal2 [list $strip_x $bus_y]
        }
        lay::wire metal2 0.38 [list [list [lindex $strips 0] $bus_y] [list [lindex $strips end] $bus_y]]
        dict set result $term [dict create y $bus_y strips $strips]
    }

    # Gate straps
    set rows {}
    foreach side {-1 1} {
        set fingers {}
        for {set j 0} {$j < $nf} {incr j} {
            if {!$alternate || ($side < 0 && $j % 2 == 0) || ($side > 0 && $j % 2 == 1)} {
                lappend fingers [expr {$x + ($j + 0.5 - $nf / 2.0) * $pitch}]
            }
        }
        set bar_y [expr {$y + $side * $offset}]
        set from [expr {[lindex $fingers 0] - $pad / 2.0}]
        set to [expr {[lindex $fingers end] + $pad / 2.0}]
        if {$to - $from < 0.4} {
            set middle [expr {($from + $to) / 2.0}]
            set from [expr {$middle - 0.2}]
            set to [expr {$middle + 0.2}]
        }
        lappend rows [list $bar_y $from $to]
    }
    set column_x [expr {$x + [dict get $options gate_side] * ($half_width + 0.2)}]
    set low [lindex $rows 0 0]
    set high [lindex $rows 1 0]
    foreach row $rows {
        lassign $row bar_y from to
        if {$alternate} {
            set from [expr {min($from, $column_x)}]
            set to [expr {max($to, $column_x)}]
        }
        lay::paint_um metal1 $from [expr {$bar_y - 0.115}] $to [expr {$bar_y + 0.115}]
    }
    if {$alternate} {
        lay::paint_um metal1 [expr {$column_x - 0.15}] [expr {$low - 0.115}] [expr {$column_x + 0.15}] [expr {$high + 0.115}]
    }
    dict set result gate [dict create x $column_x low $low high $high]
    return $result
}

# A high-resistance poly resistor of 0.35 um folded into legs, both heads at one end (the top when flipped).
# Magic extracts a fold of four legs 3.77 um shorter than its legs' sum and one of eight 3.25 um shorter, so
# the legs are given here rather than the schematic's length. Legs must be whole hundredths of a um, since the
# generator rounds a half step the wrong way.
proc limiter::snake {leg legs x bottom {flip 0}} {
    set ring [expr {$flip ? {viagt 100 viagb 0} : {viagb 100 viagt 0}}]
    set cell [limiter::cell sky130_fd_pr__res_high_po_0p35 w 0.35 l $leg nx $legs snake 1 guard 1 {*}$ring]
    set half_height [expr {$leg / 2.0 + 0.775}]
    set y [expr {$bottom + $half_height}]
    limiter::place $cell $x $y [expr {$flip ? "S" : "N"}]
    set heads [expr {($legs - 1) / 2.0 * 0.83}]
    if {$flip} {
        set pin_low [expr {$y + $half_height - 2.935}]
    } else {
        set pin_low [expr {$bottom + 0.775}]
    }
    return [dict create outer [expr {$x - $heads}] inner [expr {$x + $heads}] low $pin_low]
}

# A straight resistor standing on its row; returns the height of its upper metal1 head.
proc limiter::resistor {model w l x bottom} {
    set cell [limiter::cell $model w $w l $l guard 1 viagb 100 viagt 0]
    set half_height [expr {$l / 2.0 + 2.855}]
    set y [expr {$bottom + $half_height}]
    limiter::place $cell $x $y
    set head [expr {$l / 2.0 + 1.0}]
    return [dict create high [expr {$y + $head}]]
}

# A MIM capacitor by its right edge and centre height. Flipped, its bottom-plate column is on the left and
# its top plate reaches the right edge. Returns the centre, the left edge and the right end of the top plate.
proc limiter::mim {size right y {flip 1}} {
    set cell [limiter::cell sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    set half [expr {$size / 2.0}]
    set x [expr {$right - $half - 0.93}]
    limiter::place $cell $x $y [expr {$flip ? "FN" : "N"}]
    set plate_end [expr {$flip ? $x + $half + 0.535 : $x + $half - 0.925}]
    return [dict create x $x left [expr {$x - $half - 0.93}] plate_end $plate_end]
}

# Wiring
proc limiter::hwire {layer y x1 x2 {width 0.4}} {
    lay::wire $layer $width [list [list $x1 $y] [list $x2 $y]]
}

proc limiter::vwire {layer x y1 y2 {width 0.4}} {
    lay::wire $layer $width [list [list $x $y1] [list $x $y2]]
}

# Supply rails at a row's foot (vss) and head (vdd), tied to the trunks at the cell's edge
proc limiter::rails {base head} {
    variable vss_x
    variable vdd_x
    variable trunk
    foreach x [list $vss_x $vdd_x] y [list $base $head] {
        lay::paint_um metal1 [expr {$x - $trunk / 2.0}] [expr {$y - 0.25}] 0 [expr {$y + 0.25}]
        limiter::tie $x $y
    }
}

# A row of cuts from a rail up to its trunk, which carries a stage's whole supply current
proc limiter::tie {x y} {
    variable trunk
    set half [expr {$trunk / 2.0}]
    foreach layer {metal1 metal2} {
        lay::paint_um $layer [expr {$x - $half}] [expr {$y - 0.25}] [expr {$x + $half}] [expr {$y + 0.25}]
    }
    foreach cut {via1 via2} {
        lay::paint_um $cut [expr {$x - $half + 0.1}] [expr {$y - 0.15}] [expr {$x + $half - 0.1}] [expr {$y + 0.15}]
    }
}

# A source bus tied down to vss or up to vdd through a metal2 jog at one strip
proc limiter::supply_jog {device rail} {
    set bus [dict get $device source]
    set strip [lindex [dict get $bus strips] end]
    set target [expr {$rail < [dict get $bus y] ? $rail + 0.1 : $rail - 0.1}]
    limiter::vwire metal2 $strip [dict get $bus y] $target 0.38
    lay::via metal1 metal2 [list $strip $target]
}

# A stage output carried on a riser track up to the next coupling capacitor's top plate
proc limiter::riser {from_x from_y track to_y plate_x} {
    limiter::hwire metal2 $from_y $from_x $track 0.38
    lay::via metal2 metal3 [list $track $from_y]
    limiter::vwire metal3 $track $from_y $to_y
    lay::via metal3 metal4 [list $track $to_y]
    limiter::hwire metal4 $to_y $track $plate_x 0.5
}

# Left half
proc limiter::draw_half {} {
    variable pair_edge
    variable load_x
    variable track
    variable cap_right
    variable bias_x
    variable vss_x
    variable vdd_x
    variable row_base
    variable row_top
    variable trunk
    variable vb_level
    variable vs_level
    variable bottom
    variable top
    lassign $track inner outer
    set bias_inner [expr {$bias_x + 1.245}]
    set bias_outer [expr {$bias_x - 1.245}]

    lay::new_cell limiter_half

    foreach row {p s1 s2 s3 s4 i1 i2 d} {
        limiter::rails $row_base($row) $row_top($row)
    }
    foreach x [list $vss_x $vdd_x] {
        lay::paint_um metal3 [expr {$x - $trunk / 2.0}] $bottom [expr {$x + $trunk / 2.0}] $top
    }

    # Preamplifier
    set y $row_base(p)
    set amp [limiter::mos sky130_fd_pr__nfet_01v8_lvt 4 0.15 8 [expr {$pair_edge - 2.7}] [expr {$y + 2.995}] source 1.5 drain -1.0]
    limiter::hwire metal2 [dict get $amp source y] [lindex [dict get $amp source strips] 0] 0 0.38
    set load [limiter::resistor sky130_fd_pr__res_high_po_1p41 1.41 7 $load_x $y]
    set gate_bias [limiter::snake 5.94 4 $bias_x $y 1]
    set input_cap [limiter::mim 7 $cap_right [expr {$y + 7.0}]]

    set drain_y [dict get $amp drain y]
    lay::via metal1 metal2 [list $load_x $drain_y]
    limiter::vwire metal1 $load_x [dict get $load high] $row_top(p) 0.5

    # inp comes up from the bottom edge on the inner track
    set entry_y [expr {$y + 6.0}]
    limiter::vwire metal3 $inner $bottom $entry_y
    lay::via metal3 metal4 [list $inner $entry_y]
    limiter::hwire metal4 $entry_y $inner [expr {[dict get $input_cap plate_end] - 1.5}] 0.5

    # gp: the bottom plate reaches the gates on metal2 under the capacitor and the bias resistor on metal3
    limiter::coupled $input_cap [dict get $amp gate x] [expr {$y + 5.4}] $bias_outer [expr {$y + 5.0}]

    # vb comes up from the bias row
    set vb_y [expr {$y + 6.3}]
    lay::via li metal4 [list $bias_inner $vb_y]
    limiter::vwire metal4 $bias_inner $vb_level $vb_y

    set previous [list [lindex [dict get $amp drain strips] end] $drain_y]
    set previous_track $outer

    # Current-steering stages
    foreach stage {1 2 3 4} {
        set row s$stage
        set y $row_base($row)
        set fingers [expr {$stage == 4 ? 4 : 2}]
        set half_width [expr {$fingers * 0.24 + 0.78}]
        set pair [limiter::mos sky130_fd_pr__nfet_01v8_lvt 4 0.15 $fingers [expr {$pair_edge - $half_width}] [expr {$y + 2.995}] source 1.5 drain -1.0]
        limiter::hwire metal2 [dict get $pair source y] [lindex [dict get $pair source strips] 0] 0 0.38
        if {$stage == 4} {
            set load [limiter::resistor sky130_fd_pr__res_high_po_2p85 2.85 9.8 $load_x $y]
        } else {
            set load [limiter::resistor sky130_fd_pr__res_high_po_1p41 1.41 4.5 $load_x $y]
        }
        set gate_bias [limiter::snake 5.94 4 $bias_x $y 1]
        set coupling [limiter::mim 5 $cap_right [expr {$y + 6.5}]]

        # Input from the stage below
        lassign $previous from_x from_y
        limiter::riser $from_x $from_y $previous_track [expr {$y + 6.0}] [expr {[dict get $coupling plate_end] - 1.5}]

        set drain_y [dict get $pair drain y]
        lay::via metal1 metal2 [list $load_x $drain_y]
        limiter::vwire metal1 $load_x [dict get $load high] $row_top($row) 0.5

        limiter::coupled $coupling [dict get $pair gate x] [expr {$y + 5.4}] $bias_inner [expr {$y + 5.0}]
        lay::via li metal4 [list $bias_outer [expr {$y + 6.3}]]

        set previous [list [lindex [dict get $pair drain strips] end] $drain_y]
        set previous_track [expr {$previous_track == $outer ? $inner : $outer}]
    }

    # vs runs up past every gate resistor from the bias row
    limiter::vwire metal4 $bias_outer $vs_level [expr {$row_base(s4) + 6.3}]

    # Self-biased inverters
    foreach stage {1 2} {
        set row i$stage
        set y $row_base($row)
        set head $row_top($row)
        set nmos [limiter::mos sky130_fd_pr__nfet_01v8 2.25 0.15 4 [expr {$pair_edge - 1.74}] [expr {$y + 2.12}] source -0.56 drain 0.56]
        set pmos [limiter::mos sky130_fd_pr__pfet_01v8 3.6 0.15 6 [expr {$pair_edge - 2.275}] [expr {$head - 2.895}] source 0.9 drain -0.9]
        set feedback [limiter::snake 5.94 4 -11.695 $y]
        set coupling [limiter::mim 10 $cap_right [expr {$y + 6.0}]]

        lassign $previous from_x from_y
        limiter::riser $from_x $from_y $previous_track [expr {$y + 6.0}] [expr {[dict get $coupling plate_end] - 1.5}]

        limiter::supply_jog $nmos $y
        limiter::supply_jog $pmos $head

        # Gates meet where the nfet's column reaches the pfet's lower strap
        set gate_x [dict get $nmos gate x]
        limiter::vwire metal1 $gate_x [dict get $nmos gate high] [dict get $pmos gate low] 0.3

        # Output node b
        set drain_y [dict get $nmos drain y]
        set joint_x -4.1
        limiter::hwire metal2 $drain_y [lindex [dict get $nmos drain strips] 0] $joint_x 0.38
        limiter::hwire metal2 [dict get $pmos drain y] [lindex [dict get $pmos drain strips] 0] $joint_x 0.38
        limiter::vwire metal2 $joint_x $drain_y [dict get $pmos drain y] 0.38
        limiter::hwire metal2 $drain_y [lindex [dict get $nmos drain strips] 0] [dict get $feedback inner] 0.38
        lay::via li metal2 [list [dict get $feedback inner] $drain_y]
        set joint_top [list $joint_x [dict get $pmos drain y]]

        # Input node a, which also takes the feedback resistor's outer head on its way
        set a_y [expr {$y + 1.2}]
        limiter::coupled $coupling $gate_x $a_y {} {}
        lay::via li metal2 [list [dict get $feedback outer] $a_y]

        set previous [list [lindex [dict get $nmos drain strips] 0] $drain_y]
        set previous_track [expr {$previous_track == $outer ? $inner : $outer}]
    }

    # Taper, cross-coupled half and driver
    set y $row_base(d)
    set head $row_top(d)
    set taper_n [limiter::mos sky130_fd_pr__nfet_01v8 4 0.15 2 [expr {$pair_edge - 1.26}] [expr {$y + 2.995}]]
    set taper_p [limiter::mos sky130_fd_pr__pfet_01v8 4.8 0.15 4 [expr {$pair_edge - 1.795}] [expr {$head - 3.495}] source 1.5 drain -1.0]
    set cross_n [limiter::mos sky130_fd_pr__nfet_01v8 3 0.15 1 -1.3 [expr {$y + 2.495}] source -0.75 drain 0.75]
    set cross_p [limiter::mos sky130_fd_pr__pfet_01v8 3.6 0.15 2 -1.55 [expr {$head - 2.895}] source 0.9 drain -0.9]
    set driver_n [limiter::mos sky130_fd_pr__nfet_01v8 3.5 0.15 4 -12.5 [expr {$y + 2.745}] gate_side 1]
    set driver_p [limiter::mos sky130_fd_pr__pfet_01v8 4.375 0.15 8 -12.5 [expr {$head - 3.345}] source 1.0 drain -1.0 gate_side 1]
    foreach device [list $taper_n $cross_n $driver_n] {
        limiter::supply_jog $device $y
    }
    foreach device [list $taper_p $cross_p $driver_p] {
        limiter::supply_jog $device $head
    }
    foreach {lower upper} [list $taper_n $taper_p $driver_n $driver_p] {
        limiter::vwire metal1 [dict get $lower gate x] [dict get $lower gate high] [dict get $upper gate low] 0.3
    }

    # b2n goes straight up from the last inverter's joint to the taper gates
    lassign $joint_top joint_x joint_y
    set turn_y [expr {$y + 2.9}]
    lay::via metal2 metal3 $joint_top
    limiter::vwire metal3 $joint_x $joint_y $turn_y
    limiter::hwire metal3 $turn_y $joint_x [dict get $taper_n gate x]
    lay::via metal1 metal3 [list [dict get $taper_n gate x] $turn_y]

    # b4n: taper and cross-coupled drains, driver gates
    set joint_x -3.9
    foreach device [list $taper_n $taper_p $cross_n $cross_p] {
        set bus [dict get $device drain]
        limiter::hwire metal2 [dict get $bus y] [lindex [dict get $bus strips] 0] $joint_x 0.38
    }
    limiter::vwire metal2 $joint_x [dict get $cross_n drain y] [dict get $cross_p drain y] 0.38
    set gate_y [expr {$y + 6.0}]
    limiter::hwire metal2 $gate_y $joint_x [dict get $driver_n gate x] 0.38
    lay::via metal1 metal2 [list [dict get $driver_n gate x] $gate_y]

    # Cross-coupled gates share one column on the left
    set cross_x [dict get $cross_n gate x]
    limiter::vwire metal1 $cross_x [dict get $cross_n gate high] [dict get $cross_p gate low] 0.3
    limiter::hwire metal1 [dict get $cross_n gate high] $cross_x -1.3 0.23
    limiter::hwire metal1 [dict get $cross_p gate low] $cross_x -1.3 0.23

    # outn leaves from the drivers' drains at the top edge
    set out_x -17.3
    foreach device [list $driver_n $driver_p] {
        set bus [dict get $device drain]
        limiter::hwire metal2 [dict get $bus y] [lindex [dict get $bus strips] end] $out_x 0.38
    }
    set out_low [dict get $driver_n drain y]
    set out_high [dict get $driver_p drain y]
    limiter::vwire metal2 $out_x $out_low $out_high 0.38
    lay::via metal2 metal3 [list $out_x $out_high]
    limiter::vwire metal3 $out_x $out_high $top

    return [dict create cross_x $cross_x joint_x $joint_x out_x $out_x]
}

# The bottom plate of a coupling capacitor to its stage's gate column on metal2, which leaves the plate beside
# the bottom-plate contacts and passes under the capacitor and the riser tracks. A bias resistor head, when
# given, is reached on metal3 from the plate's left edge.
proc limiter::coupled {cap gate_x gate_y head_x head_y} {
    set margin_x [expr {[dict get $cap left] + 0.8}]
    lay::via metal2 metal3 [list $margin_x $gate_y]
    limiter::hwire metal2 $gate_y $margin_x $gate_x 0.38
    lay::via metal1 metal2 [list $gate_x $gate_y]
    limiter::vwire metal1 $gate_x [expr {$gate_y - 0.5}] $gate_y 0.3
    if {$head_x ne ""} {
        limiter::hwire metal3 $head_y [expr {[dict get $cap left] + 0.3}] $head_x 0.4
        lay::via li metal3 [list $head_x $head_y]
    }
}

# Tail of one stage on the axis, level with its pair
proc limiter::tail {fingers y} {
    set tail [limiter::mos sky130_fd_pr__nfet_01v8 5 0.5 $fingers 0 [expr {$y + 3.495}] source -1.5 drain 1.0]
    set strips [dict get $tail source strips]
    set bus_y [dict get $tail source y]
    foreach strip [list [lindex $strips 0] [lindex $strips end]] {
        limiter::vwire metal2 $strip $bus_y [expr {$y + 0.1}] 0.38
        lay::via metal1 metal2 [list $strip [expr {$y + 0.1}]]
    }
    # A drain strip sits on the axis under an even number of fingers, so the via stands just above the strap.
    set via_y [expr {[dict get $tail gate high] + 0.15}]
    lay::via metal1 metal3 [list 0 $via_y]
    return $via_y
}

proc draw_limiter {} {
    set bottom $limiter::bottom
    set top $limiter::top
    lassign $limiter::track inner outer

    set half [limiter::draw_half]
    lay::new_cell limiter
    lay::place_cell limiter_half left 0 0 N
    lay::place_cell limiter_half right 0 0 FN

    # Tails
    set vtail_top 0
    foreach row {p s1 s2 s3 s4} {
        set vtail_top [limiter::tail 8 $limiter::row_base($row)]
    }
    limiter::vwire metal3 0 $bottom $vtail_top
    lay::pin vtail metal3 [list 0 [expr {$bottom + 0.3}]] 0.4

    # Cross-coupled pair: each side's gates reach over to the other side's joint
    set y $limiter::row_base(d)
    set cross_x [dict get $half cross_x]
    set joint_x [dict get $half joint_x]
    foreach side {-1 1} level {5.0 7.0} {
        set from [list [expr {-$side * $cross_x}] [expr {$y + $level}]]
        set to [list [expr {$side * $joint_x}] [expr {$y + $level}]]
        lay::via metal1 metal3 $from
        lay::wire metal3 0.4 [list $from $to]
        lay::via metal2 metal3 $to
    }

    # One well for both cross-coupled pfets, which sit closer than the well spacing
    lay::paint_um nwell -2.355 [expr {$limiter::row_top(d) - 5.79}] 2.355 $limiter::row_top(d)

    # Bias row
    set foot -15.0
    set head -0.9
    set half_trunk [expr {$limiter::trunk / 2.0}]
    foreach x [list $limiter::vss_x $limiter::vdd_x] y [list $foot $head] {
        lay::paint_um metal1 [expr {$x - $half_trunk}] [expr {$y - 0.25}] [expr {$half_trunk - $x}] [expr {$y + 0.25}]
        limiter::tie $x $y
        limiter::tie [expr {-$x}] $y
    }

    # vb and vs cross the axis on metal2
    set vb_y $limiter::vb_level
    set vs_y $limiter::vs_level
    set vb_x [expr {$limiter::bias_x + 1.245}]
    set vs_x [expr {$limiter::bias_x - 1.245}]
    limiter::hwire metal2 $vb_y $vb_x [expr {-$vb_x}] 0.4
    limiter::hwire metal2 $vs_y $vs_x [expr {-$vs_x}] 0.4
    foreach side {-1 1} {
        lay::via metal2 metal4 [list [expr {$side * $vb_x}] $vb_y]
        lay::via metal2 metal4 [list [expr {$side * $vs_x}] $vs_y]
    }

    set cb [limiter::mim 10 -16.07 -9.8 0]
    set cs [limiter::mim 10 27.93 -9.8 1]
    foreach cap [list $cb $cs] level [list $vb_y $vs_y] side {-1 1} {
        set x [expr {$side * 24.0}]
        limiter::vwire metal4 $x -6.0 $level 0.5
        lay::via metal2 metal4 [list $x $level]
        set plate_x [expr {[dict get $cap x] - $side * 4.85}]
        lay::via metal1 metal3 [list $plate_x [expr {$foot + 0.2}]]
    }

    # Divider resistors: Rb1 and Rs1 from vdd, Rb2 and Rs2 to vss
    foreach {leg x net supply} {4.19 -10.0 vb vdd 5.94 -4.5 vb vss 5.94 4.5 vs vss 3.19 10.0 vs vdd} {
        set resistor [limiter::snake $leg 4 $x $foot 1]
        set side [expr {$x < 0 ? -1 : 1}]
        set net_pin [expr {$side < 0 ? [dict get $resistor inner] : [dict get $resistor outer]}]
        set supply_pin [expr {$side < 0 ? [dict get $resistor outer] : [dict get $resistor inner]}]
        set pin_y [expr {[dict get $resistor low] + 0.8}]
        set level [expr {$net eq "vb" ? $vb_y : $vs_y}]
        lay::via li metal3 [list $net_pin $pin_y]
        limiter::vwire metal3 $net_pin $pin_y $level
        lay::via metal2 metal3 [list $net_pin $level]
        if {$supply eq "vdd"} {
            lay::via li metal1 [list $supply_pin $pin_y]
            limiter::vwire metal1 $supply_pin $pin_y $head
        } else {
            lay::via li metal3 [list $supply_pin $pin_y]
            limiter::vwire metal3 $supply_pin $pin_y 0
            lay::via metal1 metal3 [list $supply_pin 0]
        }
    }

    # Ports
    set out_x [dict get $half out_x]
    lay::pin inp metal3 [list $inner [expr {$bottom + 0.3}]] 0.4
    lay::pin outn metal3 [list $out_x [expr {$top - 0.3}]] 0.4
    lay::pin vss metal3 [list $limiter::vss_x [expr {$bottom + 0.3}]] 0.4
    lay::pin vdd metal3 [list $limiter::vdd_x [expr {$bottom + 0.3}]] 0.4
    lay::pin inn metal3 [list [expr {-$inner}] [expr {$bottom + 0.3}]] 0.4
    lay::pin outp metal3 [list [expr {-$out_x}] [expr {$top - 0.3}]] 0.4
}

lay::run_alone limiter
