# layout.tcl -- Magic drawing of the T attenuator leaf ("Testable Design of
# RF-ICs using BIST Technique", Figure 12).
#   R1 p1-t, R2 t-p2, R3 t-gnd, all sg13g2 rppd, bodies (guard rings) on gnd.
#
# Floorplan (um, signal runs left to right):
#
#      p1 ===[ R1 ]=== t ===[ R2 ]=== p2      R1, R2 rotated 90 deg: heads left/right
#                      |
#                   [ R3 ]                    R3 upright: head t on top, gnd below
#      gnd =============================      Metal1+Metal2 bus, tied to every ring
#
# Each resistor is ONE wide rppd body (W x L, L = kit minimum 0.5 um, W from
# dr::atten::rppd_geometry): the signal path is 0.5 um long plus two heads, so
# the pad's series inductance and shunt capacitance stay in the fF / pH range
# and the pad is flat far above 6 GHz.  One body per resistor matches the CDL
# (one R line each) without any parallel-merge setting in the kit LVS.
# Ports p1/p2 are W-wide Metal2 stubs continuing the resistor heads.
# Hooks: dr::atten::draw (the cell), dr::atten::gds_post (EXTBlock).

dr::layout::rules_add {
    term_in    {value 0.055 why "rppd generator: body edge to head Metal2 strip"}
    term_h     {value 0.37  why "rppd generator: head Metal2 strip depth"}
    term_inset {value 0.07  why "rppd generator: head Metal2 inset from body side"}
    ring_m1_in {value 0.38  why "rppd generator: cell bbox edge to guard-ring Metal1"}
    ring_m1_w  {value 0.16  why "rppd generator: guard-ring Metal1 width"}
    dev_gap    {value 1.0   why "bbox-to-bbox gap R1-R2 and R1/R2-R3 (>= pSD/Activ spaces)"}
    r3_margin  {value 0.50  why "R3 bbox kept this far inside the R1..R2 span (strap clearance)"}
    port_len   {value 2.0   why "p1/p2 Metal2 stub beyond the cell edge"}
    att_strap_w {value 1.0  why "Metal1 ring-to-bus strap width"}
    bus_gap    {value 0.6   why "R3 bbox to gnd bus (>= M1.b, M2.b)"}
    bus_h      {value 2.0   why "gnd bus height (Metal1 + Metal2 + Via1 array)"}
    via1_in    {value 0.5   why "Via1 array inset from the gnd bus edges"}
    r3_strap_hw {value 0.5  why "half width of the Metal1 strap from R3's ring to the bus"}
    t_overlap  {value 0.01  why "the t strap overlaps the R1-R2 bridge by one grid pair (no butt joint)"}
    pin_in     {value 0.25  why "gnd label this far inside the bus's left end"}
    rppd_bar   {value 0     why "rppd generator bar=1 leaves Metal1 0.025 um round ContBar: CntB.h1 (0.05)"}
}

# paint_um: paints LAYERS into the box X1 Y1 X2 Y2 [um] of the edit cell.
proc dr::atten::paint_um {x1 y1 x2 y2 layers} {
    foreach l $layers {dr::layout::rect $l $x1 $y1 $x2 $y2}
}

# rppd_place: draws rppd instance NAME (W, L um) rotated ROT deg, with its
# bounding box's lower-left at X Y [um]; returns the bbox {llx lly urx ury}.
proc dr::atten::rppd_place {name w l rot x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l bar [dr::layout::rule rppd_bar]
    select cell $name
    if {$rot != 0} {rotate $rot}
    return [dr::layout::inst_move $name $x $y]
}

# place_resistors: draws R1, R2 (rotated, side by side) and R3 (centred
# below) of variant D; returns the geometry dict the routing reads.
proc dr::atten::place_resistors {d} {
    set R dr::layout::rule
    set v  [values [dict get $d atten_db] [dict get $d z0]]
    set g1 [rppd_geometry [dict get $v r1]]
    set g3 [rppd_geometry [dict get $v r3]]
    set w1 [dict get $g1 w]; set l1 [dict get $g1 l]
    set w3 [dict get $g3 w]; set l3 [dict get $g3 l]
    # bbox sizes from the generator's margins (rotated R1/R2: L across, W up)
    lassign [rppd_place R1 $w1 $l1 90 0 0] x1 y1 x2 y2
    set bw1 [expr {$x2 - $x1}]; set bh1 [expr {$y2 - $y1}]
    lassign [rppd_place R3 $w3 $l3 0 0 0] x1 y1 x2 y2
    set bw3 [expr {$x2 - $x1}]; set bh3 [expr {$y2 - $y1}]
    # widen the R1-R2 gap if R3 would not fit inside their span with the
    # ring straps outside it (an even number of grid steps: t stays on grid)
    set gap [expr {max([$R dev_gap], $bw3 + 2.0 * [$R r3_margin] - 2.0 * $bw1)}]
    set gap [expr {ceil([dr::layout::snap $gap] / [$R grid] / 2.0) * 2.0 * [$R grid]}]
    set yb [expr {$bh3 + [$R dev_gap]}]
    dr::layout::inst_move R1 0 $yb
    rppd_place R2 $w1 $l1 90 [expr {$bw1 + $gap}] $yb
    set xm [expr {$bw1 + $gap / 2.0}]
    dr::layout::inst_move R3 [expr {$xm - $bw3 / 2.0}] 0
    return [dict create l1 $l1 l3 $l3 bw1 $bw1 bh1 $bh1 bh3 $bh3 yb $yb xm $xm \
        xr [expr {2.0 * $bw1 + $gap}] cy [expr {$yb + $bh1 / 2.0}] \
        hy [expr {$w1 / 2.0 - [$R term_inset]}] h3x [expr {$w3 / 2.0 - [$R term_inset]}] \
        c1x [expr {$bw1 / 2.0}] c2x [expr {$bw1 + $gap + $bw1 / 2.0}] c3y [expr {$bh3 / 2.0}]]
}

# route_signal: p1, p2 (W-wide Metal2 from the outer heads to port_len
# beyond the cell) and t (Metal2 bridge R1 -> R2, down to R3's top head).
proc dr::atten::route_signal {g} {
    set R dr::layout::rule
    set tin [$R term_in]; set pl [$R port_len]
    set cy [dict get $g cy]; set hy [dict get $g hy]; set l1 [dict get $g l1]
    set c1x [dict get $g c1x]; set c2x [dict get $g c2x]; set xm [dict get $g xm]; set h3x [dict get $g h3x]
    paint_um [expr {-$pl}] [expr {$cy - $hy}] [expr {$c1x - $l1 / 2.0 - $tin}] [expr {$cy + $hy}] metal2
    paint_um [expr {$c2x + $l1 / 2.0 + $tin}] [expr {$cy - $hy}] [expr {[dict get $g xr] + $pl}] [expr {$cy + $hy}] metal2
    set tx1 [expr {$c1x + $l1 / 2.0 + $tin}]
    set tx2 [expr {$c2x - $l1 / 2.0 - $tin}]
    paint_um $tx1 [expr {$cy - $hy}] $tx2 [expr {$cy + $hy}] metal2
    set sx1 [expr {max($tx1, $xm - $h3x)}]
    set sx2 [expr {min($tx2, $xm + $h3x)}]
    set ytop [expr {[dict get $g c3y] + [dict get $g l3] / 2.0 + $tin}]
    paint_um $sx1 $ytop $sx2 [expr {$cy - $hy + [$R t_overlap]}] metal2
}

# route_gnd: the gnd bus below everything (Metal1 + Metal2 + Via1), R3's
# bottom head and the three guard rings strapped to it.  Returns {by1 by2}.
proc dr::atten::route_gnd {g} {
    set R dr::layout::rule
    set pl [$R port_len]; set xr [dict get $g xr]; set xm [dict get $g xm]; set h3x [dict get $g h3x]
    set by2 [expr {-[$R bus_gap]}]
    set by1 [expr {$by2 - [$R bus_h]}]
    set vi [$R via1_in]
    paint_um [expr {-$pl}] $by1 [expr {$xr + $pl}] $by2 {metal1 metal2}
    paint_um [expr {-$pl + $vi}] [expr {$by1 + $vi}] [expr {$xr + $pl - $vi}] [expr {$by2 - $vi}] via1
    set yh3 [expr {[dict get $g c3y] - [dict get $g l3] / 2.0 - [$R term_in]}]
    paint_um [expr {$xm - $h3x}] $by1 [expr {$xm + $h3x}] $yh3 metal2
    set rin [expr {[$R ring_m1_in] + [$R ring_m1_w] / 2.0}]
    set hw [$R r3_strap_hw]
    paint_um [expr {$xm - $hw}] $by1 [expr {$xm + $hw}] $rin metal1
    # R1, R2 rings -> bus: Metal1 straps on the outer sides, into the ring Metal1
    set sw [$R att_strap_w]
    set ytop [expr {[dict get $g yb] + [dict get $g bh1] / 2.0}]
    paint_um [expr {-$sw}] $by1 $rin $ytop metal1
    paint_um [expr {$xr - $rin}] $by1 [expr {$xr + $sw}] $ytop metal1
    return [list $by1 $by2]
}

# draw: the hook lib/layout_build.tcl calls: the T pad of D into CELL, pins
# on Metal2 in the order PINS.
proc dr::atten::draw {d cell pins} {
    set R dr::layout::rule
    set g [place_resistors $d]
    route_signal $g
    lassign [route_gnd $g] by1 by2
    set pl [$R port_len]; set cy [dict get $g cy]
    set at [dict create p1 [list [expr {-$pl / 2.0}] $cy] p2 [list [expr {[dict get $g xr] + $pl / 2.0}] $cy] \
        gnd [list [expr {-$pl + [$R pin_in]}] [expr {($by1 + $by2) / 2.0}]]]
    foreach name $pins {
        lassign [dict get $at $name] x y
        dr::layout::set_box $x $y $x $y
        label $name c metal2
        port make
    }
    select clear
}

# gds_post: adds EXTBlock over every rppd of GDS file GDS of D (rewritten
# in place; dr::layout::polyres_marks says why Magic cannot).
proc dr::atten::gds_post {d gds} {
    return [dr::layout::polyres_marks $gds [dr::layout::rule rppd_extb] {111 0}]
}
