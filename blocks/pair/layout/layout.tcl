# layout.tcl -- matched pair: two identical taps side by side in the same
# orientation, so both see the same layout (no mirror: gradients along x
# shift both taps alike in y).  Shared gnd (Metal5 bus bridge) and, in
# forward mode, shared vbody (Metal3 along the bottom).  Pins rf_a out_a
# rf_b out_b gnd [vbody].  No dummy stages: each tap's diodes already sit
# inside their own full guard ring / isolated well, and the caps are the
# matched elements with identical neighbours on Metal5/TopMetal1 except at
# the outer edges of the row.

dr::kind::source_part tap layout/layout.tcl

# shift: rectangle R moved by DX [um].
proc dr::pair::shift {r dx} {
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
}

# pin_rect: {layer rect} of pair pin NAME from the tap geometry GEO, tap b
# shifted by DX.
proc dr::pair::pin_rect {name geo dx} {
    switch -- $name {
        rf_a  {return [list metal6 [dict get $geo rfr]]}
        out_a {return [list metal6 [dict get $geo outr]]}
        rf_b  {return [list metal6 [shift [dict get $geo rfr] $dx]]}
        out_b {return [list metal6 [shift [dict get $geo outr] $dx]]}
        gnd   {return [list metal3 [dict get $geo gndr]]}
        vbody {return [list metal3 [dict get $geo vbr]]}
    }
    error "pair layout: no rectangle for pin '$name'"
}

# draw: the hook lib/layout_build.tcl calls: the pair of D into CELL.
proc dr::pair::draw {d cell pins} {
    set v [dict get $d name]
    set tap ${v}_tap
    set tpins [dr::pins::names [dict replace $d kind tap]]
    set geo [dr::tap::tap_cell $d $v $tap $tpins]
    lassign [dr::layout::bbox_of $tap $cell] bx1 by1 bx2 by2
    set dx [expr {$bx2 - $bx1 + [dr::layout::rule tm1_s] + [dr::layout::rule pair_extra]}]
    load $cell
    # place puts the bbox lower-left at the point: tap origins at x = 0 and dx
    dr::layout::place $tap $bx1 $by1
    dr::layout::place $tap [expr {$bx1 + $dx}] $by1
    # shared gnd: bridge the Metal5 buses
    set ygb [dict get $geo ygb]
    dr::layout::rect metal5 [dict get $geo busr] $ygb [expr {$dx + [dict get $geo xg1]}] [expr {$ygb + [dr::layout::rule bus_w]}]
    set i 1
    foreach name $pins {
        lassign [pin_rect $name $geo $dx] layer r
        if {$name eq "vbody"} {
            # one Metal3 bar joins the two taps' vbody pins
            lassign $r x1 y1 x2 y2
            dr::layout::rect metal3 $x1 $y1 [expr {$x2 + $dx}] $y2
        }
        dr::layout::pin $name $layer $i {*}$r
        incr i
    }
}
