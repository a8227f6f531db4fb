# polyphase: single-stage RC-CR quadrature filter

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc draw_polyphase {} {
    lay::new_cell polyphase

    set pitch 10.0
    set resistor_y 14.0
    set capacitor_y -8.0
    set top_bus 27.0
    set bottom_bus -14.0
    set edge 30.0
    set riser_top 29.0
    set riser_bottom -16.0

    # Columns from the left: dummy, ib, qb, q, i, dummy
    # Each pair (Rib and Ri, Rqb and Rq, and the same for the capacitors) sits mirrored about x = 0,
    # so both pairs share one centroid and the left half is the mirror image of the right.
    set arms {dummy ib qb q i dummy}
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {($k - 2.5) * $pitch}]
        set orient [expr {$x < 0 ? "FN" : "N"}]
        set arm [lindex $arms $k]
        set name [expr {$arm eq "dummy" ? "dummy$k" : $arm}]
        set resistor($k) [lay::place_device sky130_fd_pr__res_high_po_5p73 R$name $x $resistor_y \
                              w 5.73 l 16.3 orient $orient]
        set capacitor($k) [lay::place_device sky130_fd_pr__cap_mim_m3_1 C$name $x $capacitor_y \
                               w 5.49 l 5.49 orient $orient]
        set column($k) $x
    }

    # Supply frame and guard rings
    set ring_y [lindex [lay::terminal $resistor(0) b] 1]
    lay::wire metal1 1.0 [list [list -$edge $top_bus] [list $edge $top_bus]]
    lay::wire metal1 1.0 [list [list -$edge $bottom_bus] [list $edge $bottom_bus]]
    lay::wire metal1 1.0 [list [list -$edge $bottom_bus] [list -$edge $top_bus]]
    lay::wire metal1 1.0 [list [list $edge $bottom_bus] [list $edge $top_bus]]
    lay::wire metal1 0.3 [list [list -$edge $ring_y] [list $edge $ring_y]]

    # Dummies
    foreach k {0 5} {
        lay::wire metal1 0.5 [list [lay::terminal $resistor($k) p] [list $column($k) $top_bus]]
        lay::wire metal1 0.5 [list [lay::terminal $resistor($k) n] [list $column($k) $ring_y]]
        foreach term {top bottom} {
            set point [lay::terminal $capacitor($k) $term]
            lay::wire metal4 0.5 [list $point [list [lindex $point 0] $bottom_bus]]
            lay::via metal4 metal1 [list [lindex $point 0] $bottom_bus]
        }
    }

    # Resistors to vss in the high-pass arms, capacitors to vss in the low-pass arms
    foreach k {2 3} {
        lay::wire metal1 0.5 [list [lay::terminal $resistor($k) p] [list $column($k) $top_bus]]
    }
    foreach k {1 4} {
        set point [lay::terminal $capacitor($k) bottom]
        lay::wire metal4 0.5 [list $point [list [lindex $point 0] $bottom_bus]]
        lay::via metal4 metal1 [list [lindex $point 0] $bottom_bus]
    }

    # Outputs
    # The low-pass outputs leave upwards at y = 1.5 and the high-pass outputs downwards at y = -1.5, both
    # through the gaps at x = -10 and 10, so that the four wires match from the channel on.
    foreach k {1 2 3 4} {
        set x $column($k)
        set head [lay::terminal $resistor($k) n]
        set riser_x [expr {$x < 0 ? -$pitch : $pitch}]
        lay::via metal1 metal2 $head
        if {$k == 1 || $k == 4} {
            set track 1.5
            set riser_end $riser_top
            lay::wire metal2 0.4 [list $head [list $x $track] [list $riser_x $track] [list $riser_x $riser_end]]
            lay::via metal2 metal4 [list $x $track]
            lay::wire metal4 0.5 [list [list $x $track] [list $x $capacitor_y]]
        } else {
            set track -1.5
            set riser_end $riser_bottom
            set plate [lindex [lay::terminal $capacitor($k) bottom] 0]
            lay::wire metal2 0.4 [list $head [list $x $track] [list $riser_x $track] [list $riser_x $riser_end]]
            lay::via metal2 metal4 [list $plate $track]
            lay::wire metal4 0.5 [list [list $plate $track] [list $plate $capacitor_y]]
        }
        lay::pin [lindex $arms $k] metal2 [list $riser_x $riser_end] 0.4
    }

    # Inputs
    # inp feeds Ri and the top plate of Cqb, inn feeds Rib and the top plate of Cq. The two branches to the
    # capacitors run on metal3 at different heights because they overlap in x.
    foreach {input k plate_k branch} {inp 4 2 -3.0 inn 1 3 2.5} {
        set head [lay::terminal $resistor($k) p]
        set side [expr {$column($k) < 0 ? -$edge - 2.0 : $edge + 2.0}]
        set plate [lindex [lay::terminal $capacitor($plate_k) top] 0]
        lay::via metal1 metal3 $head
        lay::wire metal3 0.4 [list $head [list $side [lindex $head 1]] [list $side $branch] [list $plate $branch]]
        lay::via metal3 metal4 [list $plate $branch]
        lay::wire metal4 0.5 [list [list $plate $branch] [list $plate $capacitor_y]]
        lay::pin $input metal3 [list $side 10.0] 0.4
    }

    lay::pin vss metal1 [list 0 $top_bus] 0.6

    # The filter does not use vdd, but the port is kept on a lone square so the cell matches its subcircuit.
    lay::pin vdd metal1 [list 0 [expr {$top_bus + 3.0}]] 0.6
}

lay::run_alone polyphase
