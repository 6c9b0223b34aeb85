# pair.tcl -- matched pair (pair 1): two identical taps side by side in the
# same orientation, so both see the same layout (no mirror: gradients along
# x shift both taps alike in y).  Shared gnd (Metal5 bus bridge) and, in
# forward mode, shared vbody (Metal3 along the bottom).  Pins rf_a out_a
# rf_b out_b gnd [vbody].  No dummy stages: each tap's diodes already sit
# inside their own full guard ring / isolated well, and the caps are the
# matched elements with identical neighbours on Metal5/TopMetal1 except at
# the outer edges of the row.

namespace eval dr::layout {}

# shift: rectangle R moved by DX [um].
proc dr::layout::shift {r dx} {
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
}

# pair_cell: draws the pair of D into cell NAME with pins PINS.
proc dr::layout::pair_cell {d v name pins} {
    set tap ${v}_tap
    set tpins [expr {[dict get $d body] eq "forward" ? {rf out gnd vbody} : {rf out gnd}}]
    set geo [tap_cell $d $v $tap $tpins]
    lassign [bbox_of $tap $name] bx1 by1 bx2 by2
    set gap [rule tm1_s]
    set dx [expr {$bx2 - $bx1 + $gap + 0.5}]
    load $name
    # place{} puts the bbox lower-left at the point: keep the tap origin at x = 0, dx
    dr::layout::place_at $tap $bx1 $by1 0
    dr::layout::place_at $tap $bx1 $by1 $dx
    # shared gnd: bridge the Metal5 buses
    set ygb [dict get $geo ygb]
    rect metal5 [dict get $geo busr] $ygb [expr {$dx + [dict get $geo xg1]}] [expr {$ygb + [rule bus_w]}]
    set i 1
    foreach nm $pins {
        switch -glob -- $nm {
            rf_a  {set r [dict get $geo rfr];  set ly metal6}
            out_a {set r [dict get $geo outr]; set ly metal6}
            rf_b  {set r [shift [dict get $geo rfr] $dx];  set ly metal6}
            out_b {set r [shift [dict get $geo outr] $dx]; set ly metal6}
            gnd   {set r [dict get $geo gndr]; set ly metal3}
            vbody {
                set r [dict get $geo vbr]; set ly metal3
                lassign $r x1 y1 x2 y2
                rect metal3 $x1 $y1 [expr {$x2 + $dx}] $y2
            }
        }
        pin $nm $ly $i {*}$r
        incr i
    }
}

# place_at: instance of cell NAME whose own origin lands at DX, 0 (the cell
# bbox lower-left is BX1 BY1 in its own coordinates).
proc dr::layout::place_at {name bx1 by1 dx} {
    place $name [expr {$bx1 + $dx}] $by1
}
