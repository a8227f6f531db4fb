# quadgen: polyphase filter, tail reference and one limiter for each complementary pair

set ::quadgen_top 1
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here polyphase.tcl]
source [file join $here quad_bias.tcl]
source [file join $here limiter.tcl]

# A limiter port in the top cell, for an instance at x y
proc limiter_port {labels name orient x y} {
    return [lay::transform [dict get $labels $name] $orient $x $y]
}

proc draw_quadgen {} {
    set labels [lay::cell_labels limiter]
    set filter_labels [lay::cell_labels polyphase]
    set bias_labels [lay::cell_labels quad_bias]
    load limiter
    select top cell
    set limiter_bottom [expr {[string trimright [lindex [box values] 1] i] / 200.0}]

    lay::new_cell quadgen

    # Floorplan
    # The filter sits at the origin with limI above it and limQ below it, mirrored about y = 0, so the wires
    # from the four filter outputs to the limiter inputs have equal lengths. fib and fqb leave the filter on
    # the left, where both limiters have inp.
    set offset [expr {36.0 - $limiter_bottom}]
    set bias_x -55.0
    lay::place_cell polyphase xfilter 0 0
    lay::place_cell quad_bias xtail $bias_x 0
    lay::place_cell limiter xlimi 0 $offset N
    lay::place_cell limiter xlimq 0 [expr {-$offset}] FS

    # Filter outputs to the limiter inputs
    set row 34.5
    foreach {output port orient y} {ib inp N 1 i inn N 1 qb inp FS -1 q inn FS -1} {
        set start [lay::transform [dict get $filter_labels $output] N 0 0]
        set end [limiter_port $labels $port $orient 0 [expr {$y * $offset}]]
        set turn [expr {$y * $row}]
        lay::wire metal2 0.4 [list $start [list [lindex $start 0] $turn] [list [lindex $end 0] $turn] $end]
        lay::via metal2 metal3 $end
    }

    # vtail from the tail reference to both limiters
    # Its run past fib and fqb continues as far past fi and fq, so that each pair sees the same coupling.
    set tail [lay::transform [dict get $bias_labels vtail] N $bias_x 0]
    set far [lindex [limiter_port $labels inn N 0 0] 0]
    foreach {orient y} {N 1 FS -1} {
        set end [limiter_port $labels vtail $orient 0 [expr {$y * $offset}]]
        set turn [expr {$y * 31.5}]
        lay::wire metal4 0.5 [list $tail [list [lindex $tail 0] $turn]]
        lay::via metal4 metal3 [list [lindex $tail 0] $turn]
        lay::wire metal3 0.4 [list [list [lindex $tail 0] $turn] [list $far $turn]]
        lay::wire metal3 0.4 [list [list [lindex $end 0] $turn] $end]
    }

    # Supplies
    # Both limiters bring vdd and vss out at the same side, so each runs on one metal4 strap between them.
    # The filter and the tail reference share the filter's metal1 frame, tied to the vss strap at y = 0.
    foreach supply {vss vdd} {
        set top [limiter_port $labels $supply N 0 $offset]
        set bottom [limiter_port $labels $supply FS 0 [expr {-$offset}]]
        lay::via metal3 metal4 $top
        lay::via metal3 metal4 $bottom
        lay::wire metal4 0.5 [list $top $bottom]
        set strap($supply) [lindex $top 0]
    }
    lay::wire metal1 0.5 [list {-30.0 0} [list $strap(vss) 0]]
    lay::via metal1 metal4 [list $strap(vss) 0]
    lay::wire metal1 1.0 [list [list [expr {$bias_x + 12.5}] -14.0] {-30.0 -14.0}]

    # Ports
    foreach {name point layer} [list \
            inp [dict get $filter_labels inp] metal3 \
            inn [dict get $filter_labels inn] metal3 \
            i [limiter_port $labels outp N 0 $offset] metal3 \
            ib [limiter_port $labels outn N 0 $offset] metal3 \
            q [limiter_port $labels outp FS 0 [expr {-$offset}]] metal3 \
            qb [limiter_port $labels outn FS 0 [expr {-$offset}]] metal3 \
            ib_quad [lay::transform [dict get $bias_labels ib_quad] N $bias_x 0] metal2 \
            vdd [list $strap(vdd) 0] metal4 \
            vss [list $strap(vss) 10.0] metal4] {
        lay::pin $name $layer $point 0.4
    }
}

# Magic stays open after a failed script, so every error ends the run with a non-zero status.
if {[catch {
    lay::start build/layout/quadgen
    draw_polyphase
    draw_quad_bias
    draw_limiter
    draw_quadgen
    lay::write_gds quadgen build/gds/quadgen.gds
    lay::drc_report quadgen
} problem]} {
    puts stderr "quadgen.tcl: $::errorInfo"
    exit 1
}
quit -noprompt
