# quad_bias: tail gate for the limiters' current-steering stages

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc draw_quad_bias {} {
    lay::new_cell quad_bias

    set left -21.0
    set bottom -14.0

    set filter [lay::place_device sky130_fd_pr__cap_mim_m3_1 XCf 0 0 w 22.4 l 22.4]
    set resistor [lay::place_device sky130_fd_pr__res_high_po_0p35 XRf -17 0 w 0.35 l 20]
    set diode [lay::place_device sky130_fd_pr__nfet_01v8 XMref -17 17 w 4 l 0.5 nf 2]

    # vss frame
    lay::wire metal1 1.0 [list [list $left 21.0] [list $left $bottom] [list 12.5 $bottom]]
    lay::wire metal1 0.3 [list [lay::terminal $diode b] [list $left [lindex [lay::terminal $diode b] 1]]]
    lay::wire metal1 0.3 [list [lay::terminal $resistor b] [list $left [lindex [lay::terminal $resistor b] 1]]]

    # Both source strips reach the frame on metal2 below the drain's track
    set source_y 15.6
    foreach point [dict get $diode s] {
        lay::via metal1 metal2 [list [lindex $point 0] $source_y]
    }
    lay::wire metal2 0.4 [list [list [lindex [lay::terminal $diode s end] 0] $source_y] [list $left $source_y]]
    lay::via metal2 metal1 [list $left $source_y]
    set plate [lay::terminal $filter bottom]
    lay::wire metal4 0.5 [list $plate [list [lindex $plate 0] $bottom]]
    lay::via metal4 metal1 [list [lindex $plate 0] $bottom]

    # Diode and ib_quad
    # Each finger's poly joins its two gate rows, so one metal1 strap over the upper row reaches the spine.
    set spine -15.4
    set drain [list [lindex [lay::terminal $diode d] 0] 18.4]
    set head [lay::terminal $resistor p]
    set gate_y [lindex [lay::terminal $diode g 0] 1]
    set gate_left [expr {[lindex [lay::terminal $diode g 0] 0] - 0.23}]
    lay::paint_um metal1 $gate_left [expr {$gate_y - 0.115}] $spine [expr {$gate_y + 0.115}]
    set gate [list $spine $gate_y]
    foreach point [list $drain $head $gate] {
        lay::via metal1 metal2 $point
        lay::wire metal2 0.4 [list $point [list $spine [lindex $point 1]]]
    }
    lay::wire metal2 0.4 [list [list $spine [lindex $head 1]] [list $spine 23.0]]
    lay::pin ib_quad metal2 [list $spine 23.0] 0.4

    # vtail to the top plate
    # The wire climbs to metal4 beside the capacitor, because a via stack inside it would land on the bottom plate.
    set tail [lay::terminal $resistor n]
    lay::via metal1 metal4 $tail
    lay::wire metal4 0.5 [list $tail [list -17 0] [lay::terminal $filter top]]
    lay::pin vtail metal4 {-17 -3.0} 0.5

    lay::pin vss metal1 [list $left 0] 0.6

    # vdd is unused here and only labelled, as in the subcircuit
    lay::pin vdd metal1 {0 14.0} 0.6
}

lay::run_alone quad_bias
