# row.tcl -- taps side by side in one row, every tap in the same orientation
# (no mirror: a gradient along x shifts every tap alike in y), sharing the
# gnd bus (Metal5 bridges); with an isolated body every tap keeps its own
# body pin (its p-well is its own bias node, dr::tap::chains).  The
# replica tap (a sensing tap and its RF-grounded twin) and the pair kind
# draw through it.  A replica's rf is tied to gnd at its own left end: the
# gnd bus Metal5 rises under the rf TopMetal1 pad, joined by a TopVia1
# stack, so the replica's C1 top plate sits on gnd and its node a sees the
# same divider as the sensing tap's with the RF at zero.

namespace eval dr::tap {}

# row_draw: the taps TAPS ({rf out body} each, the kind's chains; rf gnd for
# an RF-grounded replica) of D into CELL with the cell's pins PINS.  Every
# tap is one instance of the single tap of D.
proc dr::tap::row_draw {d cell taps pins} {
    set v [dict get $d name]
    set tap ${v}_tap
    set td [dict replace $d kind tap replica 0]
    set geo [tap_cell $td $v $tap [dr::pins::names $td]]
    lassign [dr::layout::bbox_of $tap $cell] bx1 by1 bx2 by2
    set dx [expr {$bx2 - $bx1 + [dr::layout::rule tm1_s] + [dr::layout::rule pair_extra]}]
    set n [llength $taps]
    load $cell
    dr::layout::note row_pitch $dx
    for {set k 0} {$k < $n} {incr k} {
        # place puts the bbox lower-left at the point: tap origins at k dx
        dr::layout::place $tap [expr {$bx1 + $k * $dx}] $by1
    }
    # shared gnd: one Metal5 bridge over every bus gap of the row
    set ygb [dict get $geo ygb]
    dr::layout::rect metal5 [dict get $geo busr] $ygb [expr {($n - 1) * $dx + [dict get $geo xg1]}] [expr {$ygb + [dr::layout::rule bus_w]}]
    set k 0
    foreach tp $taps {
        if {[lindex $tp 0] eq "gnd"} {rf_to_gnd $geo [expr {$k * $dx}]}
        incr k
    }
    row_pins $geo $dx $taps $pins
}

# rf_to_gnd: ties the rf pad of the tap at X0 to its gnd bus (Metal5 from
# the bus up under the pad, TopVia1 stack of via_big in the pad's centre).
proc dr::tap::rf_to_gnd {geo x0} {
    set R dr::layout::rule
    lassign [dict get $geo rfr] x1 y1 x2 y2
    dr::layout::rect metal5 [expr {$x0 + $x1}] [dict get $geo ygb] [expr {$x0 + $x2}] $y2
    set h [expr {[$R via_big] / 2.0}]
    set xc [expr {$x0 + ($x1 + $x2) / 2.0}]; set yc [expr {($y1 + $y2) / 2.0}]
    dr::layout::stack [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}] 5 6
}

# shifted: rectangle R moved by DX [um].
proc dr::tap::shifted {r dx} {
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
}

# row_pins: the pins of the row: each tap's rf (unless grounded) and out on
# TopMetal1 and its body pin on its own vbody stub (Metal3), gnd on the
# first tap's column.
proc dr::tap::row_pins {geo dx taps pins} {
    set k 0
    foreach tp $taps {
        lassign $tp rf out body
        set x [expr {$k * $dx}]
        if {$rf ne "gnd"} {dr::layout::pin $rf metal6 [expr {[lsearch $pins $rf] + 1}] {*}[shifted [dict get $geo rfr] $x]}
        dr::layout::pin $out metal6 [expr {[lsearch $pins $out] + 1}] {*}[shifted [dict get $geo outr] $x]
        if {$body ne "gnd"} {dr::layout::pin $body metal3 [expr {[lsearch $pins $body] + 1}] {*}[shifted [dict get $geo vbr] $x]}
        incr k
    }
    dr::layout::pin gnd metal3 [expr {[lsearch $pins gnd] + 1}] {*}[dict get $geo gndr]
}
