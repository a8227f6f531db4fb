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
    set bridge 0.5
    set stub 13.0

    # Columns from the left: dummy, ib, qb, q, i, dummy
    # Each pair (Rib and Ri, Rqb and Rq, and the same for the capacitors) sits mirrored about x = 0,
    # so both pairs share one centroid and the left half is the mirror image of the right.
    # The capacitors of the low-pass arms and the dummies are turned so that their bottom-plate contacts face
    # each other, which leaves room for the short bridge that ties each end dummy to its low-pass output.
    set arms {dummy ib qb q i dummy}
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {($k - 2.5) * $pitch}]
        set orient [expr {$x < 0 ? "FN" : "N"}]
        set turned [expr {$x < 0 ? "N" : "FN"}]
        set arm [lindex $arms $k]
        set name [expr {$arm eq "dummy" ? "dummy$k" : $arm}]
        set resistor($k) [lay::place_device sky130_fd_pr__res_high_po_5p73 R$name $x $resistor_y \
                              w 5.73 l 16.3 orient $orient]
        set capacitor($k) [lay::place_device sky130_fd_pr__cap_mim_m3_1 C$name $x $capacitor_y \
                               w 5.49 l 5.49 orient [expr {$k in {2 3} ? $orient : $turned}]]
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
    # Each end capacitor has both plates on the low-pass output beside it, so fi and fib carry a bottom plate
    # to the substrate as fq and fqb do. LVS drops it as a shorted dummy.
    foreach k {0 5} {
        lay::wire metal1 0.5 [list [lay::terminal $resistor($k) p] [list $column($k) $top_bus]]
        lay::wire metal1 0.5 [list [lay::terminal $resistor($k) n] [list $column($k) $ring_y]]
    }
    foreach {k arm} {0 1 5 4} {
        set from [lay::terminal $capacitor($arm) top]
        set to [lay::terminal $capacitor($k) top]
        set reach [expr {[lindex $to 0] + ($k == 0 ? 0.5 : -0.5)}]
        lay::wire metal4 $bridge [list $from [list $reach $capacitor_y]]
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
            # The stub makes up for the dummy's top plate and bridge on the low-pass side, about 1.1 fF in
            # Magic's extraction.
            set stub_x [expr {$riser_x < 0 ? $riser_x - $stub : $riser_x + $stub}]
            lay::wire metal2 0.4 [list $head [list $x $track] [list $riser_x $track] [list $riser_x $riser_end] \
                                      [list $stub_x $riser_end]]
            lay::via metal2 metal4 [list $plate $track]
            lay::wire metal4 0.5 [list [list $plate $track] [list $plate $capacitor_y]]
        }
        lay::pin [lindex $arms $k] metal2 [list $riser_x $riser_end] 0.4
    }

    # Inputs
    # Each input runs from its resistor's upper head to the middle of the array, down the gap between Rqb and
    # Rq, and across on metal4 to the top plate of its high-pass capacitor. The two crossings sit 0.8 um apart
    # below the channel, so both inputs pass the same outputs at the same distances.
    foreach {input k plate_k side level} {inp 4 2 0.6 -2.8 inn 1 3 -0.6 -3.6} {
        set head [lay::terminal $resistor($k) p]
        set plate [lindex [lay::terminal $capacitor($plate_k) top] 0]
        lay::via metal1 metal3 $head
        lay::wire metal3 0.4 [list $head [list $side [lindex $head 1]] [list $side $level]]
        lay::via metal3 metal4 [list $side $level]
        lay::wire metal4 0.5 [list [list $side $level] [list $plate $level]]
        lay::wire metal4 0.5 [list [list $plate $level] [list $plate $capacitor_y]]
        lay::pin $input metal3 $head 0.4
    }

    lay::pin vss metal1 [list 0 $top_bus] 0.6

    # The filter does not use vdd, but the port is kept on a lone square so the cell matches its subcircuit.
    lay::pin vdd metal1 [list 0 [expr {$top_bus + 3.0}]] 0.6
}

lay::run_alone polyphase
