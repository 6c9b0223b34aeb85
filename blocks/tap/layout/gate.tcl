# gate.tcl -- the parts of the gate-biased doubler's stage (bias gate):
# the replica diode MR left of M1 in the same guard ring, Cc between C1
# and C2 in the cap row, Cd and the rhigh stripes right of C2, and a
# routing channel between the guard ring and the cap row:
#
#   row A (Metal4)  vg: MR's gate and drain (M1's gate is strapped to it on
#                   Metal1), Cd's top plate, the first rhigh stripe, pin iref
#   row B (Metal4)  g:  M2's gate, Cc's top plate, the second rhigh stripe
#
#   MR    d=g=vg  s=gnd     left column on the guard ring (gnd)
#   Cc    g (TopMetal1) -> a (Metal5, joined to C1's bottom plate)
#   Cd    vg (TopMetal1) -> gnd (Metal5, tab up to the gnd bus)
#   RGA, RGB  two rhigh stripes of one generator cell (nx 2), joined at the
#             top; bottoms on vg and g; their guard ring on the gnd bus

namespace eval dr::tap {}

dr::layout::rules_add {
    chan_gap   {value 0.40 why "row A to row B of the gate channel: Metal4 Mn.b 0.21 and the rows' Metal5 stack pads, with margin"}
    rg_pad     {value 0.36 why "rhigh generator: width of the Metal2 pad on a stripe's head"}
    rg_pad_out {value 0.145 why "rhigh generator: that pad reaches this far beyond its head's contact label, away from the stripe"}
    rg_pad_in  {value 0.225 why "rhigh generator: and this far toward the stripe"}
    m2_w       {id Mn_a}
    mr_gap     {value 0.30 why "MR to M1 beyond the diode pitch: MR's drain column (Metal2) clears the lo via stack left of M1's drain (stage_draw_chain) by Mn.b 0.21"}
    rg_ring_dy {value 0.60 why "rhigh generator: its guard ring's top Metal1 lies this far above the top heads' contact labels (0.49 to 0.79)"}
    rg_marks   {value 0.18 why "EXTBlock and nSD over the rhigh body and heads: Rppd.d / the generator's own grow of 180 nm"}
    rg_bar     {value 0     why "rhigh generator bar=1 draws ContBar heads that break CntB rules; single contacts instead"}
    rg_gap     {value 0.50 why "Cd's plate edge to the rhigh cell (its guard ring Activ and Metal1; no shared layer with the plate)"}
    vg_bridge_y {value 0.30 why "MR's source column is strapped to the guard ring this far above the device's lower edge (clear of the contact rows' ends)"}
    gvia       {value 0.29 why "via1 area on M2's gate: V1.a 0.19 cut plus 2 x V1.c1 0.05 enclosure (Magic paints both metals over the area)"}
    gvia_dy    {value 0.20 why "that via1's centre above M2's gate contact centre: its Metal1 and Metal2 clear the S/D columns' ends (M1.b 0.18, M2.b 0.21)"}
    gring_extra {value 0.30 why "the guard ring's top side moves up this far in the gate-biased stage, so the via1 on M2's gate clears its Metal1 (M1.b 0.18)"}
}

# gate_cells: generates the bias parts of D (variant V) into the scratch
# cell and returns {key cell ...} for stage_geometry: cc, cd (cap_cmim),
# rg (rhigh, two stripes of rg_l).
proc dr::tap::gate_cells {d v} {
    set R dr::layout::rule
    dr::layout::gen cap_cmim ${v}_cc 100 0 [list w [dict get $d cc_w] l [dict get $d cc_w]]
    dr::layout::gen cap_cmim ${v}_cd 120 0 [list w [dict get $d cd_w] l [dict get $d cd_w]]
    dr::layout::gen rhigh ${v}_rg 140 0 [list w $::dr::tap::rg_w l [dict get $d rg_l] nx $::dr::tap::rg_stripes m 1 bar [$R rg_bar]]
    return [list cc ${v}_cc cd ${v}_cd rg ${v}_rg]
}

# gate_channel: height [um] the channel adds between the guard ring and
# the cap row: two rows of via_big stacks, their gap, and the Metal5 space
# of the largest plate (Mn.f plus the generator's slack).
proc dr::tap::gate_channel {} {
    set R dr::layout::rule
    return [expr {[$R gring_extra] + 2.0 * [$R via_big] + [$R chan_gap] + [$R mn_huge_s] + [$R cap_slack]}]
}

# gate_plan: plan P of the stage with the bias parts' places: the rows
# (yA, yB), Cd right of C2, the rhigh cell right of Cd, the new pitch P
# and the cap row's top (key top).  GAP: the cap row's plate gap.
proc dr::tap::gate_plan {d g p gap} {
    set R dr::layout::rule
    set yA [expr {[dict get $p yc] - [gate_channel] + [$R gring_extra]}]
    dict set p yA $yA
    dict set p yB [expr {$yA + [$R via_big] + [$R chan_gap]}]
    dict set p xcd [expr {[dict get $p cx2] + [dict get $g c2x] + $gap}]
    dict set p xrg [expr {[dict get $p xcd] + [dict get $g cdx] + [$R rg_gap]}]
    # level with the diodes: the stage's lower edge stays at y = 0
    dict set p yrg 0.0
    dict set p P [expr {[dict get $p xrg] + [dict get $g rgx] + $gap}]
    set top [expr {max([dict get $g c1y], [dict get $g c2y], [dict get $g ccy], [dict get $g cdy])}]
    dict set p top [expr {max([dict get $p yc] + $top, [dict get $p yrg] + [dict get $g rgy] + [$R via_big])}]
    return $p
}

# gate_draw: the gate-biased stage's own drawing (instead of the diode
# straps): devices, MR's and M1's gates on vg, M2's gate up to row B, the
# caps' top plates down to their rows, the rhigh stripes, and the rows.
proc dr::tap::gate_draw {d v p g} {
    dr::layout::place ${v}_nmos [dict get $p xlo] 0 MR
    dr::layout::place ${v}_cc [dict get $p xcc] [dict get $p yc] CC
    dr::layout::place ${v}_cd [dict get $p xcd] [dict get $p yc] CD
    dr::layout::place ${v}_rg [dict get $p xrg] [dict get $p yrg] RG
    # the generator's cell sits off the box corner; its bbox is what the
    # head labels are relative to
    lassign [dr::layout::inst_move RG [dict get $p xrg] [dict get $p yrg]] x1 y1
    dict set p xrg $x1
    dict set p yrg $y1
    gate_draw_vg $p $g
    gate_draw_g $p $g
    gate_draw_caps $p $g
    gate_draw_rg $p $g
}

# gate_draw_vg: MR's source column to the guard ring (gnd), MR's gate to
# its drain column and on to M1's gate (Metal1 at the gate contact's
# height), the drain column's Metal2 up to row A.
proc dr::tap::gate_draw_vg {p g} {
    set R dr::layout::rule
    lassign [dict get $g D] xD yD; lassign [dict get $g S] xS yS; lassign [dict get $g G] xG yG
    set hw [expr {[$R m1_w] / 2.0}]
    set x0 [dict get $p xlo]
    # gnd: left (D) column to the ring's left side
    set yb [$R vg_bridge_y]
    set xrl [expr {$x0 - [$R ring_gap]}]
    dr::layout::rect metal1 $xrl $yb [expr {$x0 + $xD}] [expr {$yb + [$R m1_w]}]
    # vg: right (S) column up to the gate line, the gate line to M1's gate
    set xs [expr {$x0 + $xS}]
    set yl [expr {$yG - $hw}]
    dr::layout::rect metal1 [expr {$xs - $hw}] [dict get $p ycen] [expr {$xs + $hw}] $yl
    dr::layout::rect metal1 [expr {$x0 + $xG - [$R gate_reach]}] $yl \
        [expr {[dict get $p xm1] + $xG + [$R gate_reach]}] [expr {$yl + [$R m1_w]}]
    # the S column's Metal2 up to row A, stacked to Metal4
    set h [expr {[$R via_pad] / 2.0}]; set h2 [expr {[$R m2_w] / 2.0}]
    set yA [dict get $p yA]
    dr::layout::rect metal2 [expr {$xs - $h2}] [dict get $p ycen] [expr {$xs + $h2}] [expr {$yA + [$R via_pad]}]
    dr::layout::stack [expr {$xs - $h}] $yA [expr {$xs + $h}] [expr {$yA + [$R via_pad]}] 2 4
}

# gate_draw_g: M2's gate contact extended up on Metal1, via1, Metal2 up to
# row B, stacked to Metal4.
proc dr::tap::gate_draw_g {p g} {
    set R dr::layout::rule
    lassign [dict get $g G] xG yG
    set hw [expr {[$R m1_w] / 2.0}]
    set h [expr {[$R gvia] / 2.0}]
    set xg [expr {[dict get $p xm2] + $xG}]
    set yv [expr {$yG + [$R gvia_dy]}]
    dr::layout::rect metal1 [expr {$xg - $h}] [expr {$yG - $hw}] [expr {$xg + $h}] [expr {$yv + $h}]
    dr::layout::rect via1 [expr {$xg - $h}] [expr {$yv - $h}] [expr {$xg + $h}] [expr {$yv + $h}]
    set yB [dict get $p yB]; set v [expr {[$R via_pad] / 2.0}]
    dr::layout::rect metal2 [expr {$xg - $h}] [expr {$yv - $h}] [expr {$xg + $h}] [expr {$yB + [$R via_pad]}]
    dr::layout::stack [expr {$xg - $v}] $yB [expr {$xg + $v}] [expr {$yB + [$R via_pad]}] 2 4
}

# gate_draw_caps: Cc's bottom plate joined to C1's (Metal5 bridge), Cc's top
# plate down to row B and Cd's down to row A (TopMetal1 straps, via_big
# stacks to Metal4), Cd's bottom plate up to the gnd bus.
proc dr::tap::gate_draw_caps {p g} {
    set R dr::layout::rule
    set yc [dict get $p yc]; set tw [$R tm1_w]; set vb [$R via_big]
    set enc [$R mim_m5_enc]
    set ybr [expr {$yc + $enc / 2.0}]
    dr::layout::rect metal5 [expr {[dict get $g c1x] - $enc}] $ybr [expr {[dict get $p xcc] + $enc}] [expr {$ybr + $enc}]
    foreach {k row cx cy} [list cc yB ccx ccy cd yA cdx cdy] {
        set xc [expr {[dict get $p x$k] + [dict get $g $cx] / 2.0}]
        set y0 [dict get $p $row]
        dr::layout::stack [expr {$xc - $vb / 2.0}] $y0 [expr {$xc + $vb / 2.0}] [expr {$y0 + $vb}] 4 6
        dr::layout::rect metal6 [expr {$xc - $tw / 2.0}] [expr {$y0 + $vb / 2.0 - $tw / 2.0}] \
            [expr {$xc + $tw / 2.0}] [expr {$yc + [dict get $g $cy] / 2.0}]
    }
    set xd [dict get $p xcd]
    dr::layout::rect metal5 $xd [expr {$yc + [dict get $g cdy] / 2.0}] [expr {$xd + [dict get $g cdx]}] [dict get $p ygb]
}

# gate_draw_rg: the rhigh stripes joined at the top (Metal2), the first
# stripe's foot up to row A, the second's up to row B (Metal2, stacked to
# the rows' Metal4), the guard ring up to the gnd bus (via stack).
proc dr::tap::gate_draw_rg {p g} {
    set R dr::layout::rule
    set x0 [dict get $p xrg]; set y0 [dict get $p yrg]
    set xm [expr {$x0 + [dict get $g rgx] / 2.0}]
    set y1 [expr {$y0 + [dict get $g rgy]}]
    set hp [expr {[$R rg_pad] / 2.0}]; set v [expr {[$R via_pad] / 2.0}]
    lassign [dict get $g R1_0] xt0 yt; lassign [dict get $g R1_1] xt1
    dr::layout::rect metal2 [expr {$x0 + $xt0 - $hp}] [expr {$y0 + $yt - [$R rg_pad_in]}] \
        [expr {$x0 + $xt1 + $hp}] [expr {$y0 + $yt + [$R rg_pad_out]}]
    # rows A and B run from their first stack to the stripe they end on
    set ends {}
    foreach {row lab} {yA R2_0 yB R2_1} {
        lassign [dict get $g $lab] xh yh
        set xs [expr {$x0 + $xh}]; set yr [dict get $p $row]
        dr::layout::rect metal2 [expr {$xs - $hp}] [expr {$y0 + $yh - [$R rg_pad_out]}] [expr {$xs + $hp}] [expr {$yr + [$R via_pad]}]
        dr::layout::stack [expr {$xs - $v}] $yr [expr {$xs + $v}] [expr {$yr + [$R via_pad]}] 2 4
        lappend ends [expr {$xs + $v}]
    }
    gate_rows $p $g {*}$ends
    # guard ring to the gnd bus: Metal1 over the ring's top side, stack to Metal5
    set vb [$R via_big]
    dr::layout::rect metal1 [expr {$xm - $vb / 2.0}] [expr {$y0 + $yt + [$R rg_ring_dy]}] [expr {$xm + $vb / 2.0}] [expr {$y1 + $vb}]
    dr::layout::stack [expr {$xm - $vb / 2.0}] $y1 [expr {$xm + $vb / 2.0}] [expr {$y1 + $vb}] 1 5
    dr::layout::rect metal5 [expr {$xm - $vb / 2.0}] $y1 [expr {$xm + $vb / 2.0}] [dict get $p ygb]
}

# gate_rows: the Metal4 rows: A from MR's drain column to XA, B from M2's
# gate to XB (both ends on their stacks).
proc dr::tap::gate_rows {p g xa xb} {
    set R dr::layout::rule
    lassign [dict get $g S] xS; lassign [dict get $g G] xG
    set v [expr {[$R via_pad] / 2.0}]; set vp [$R via_pad]
    set xs [expr {[dict get $p xlo] + $xS - $v}]
    set xg [expr {[dict get $p xm2] + $xG - $v}]
    dr::layout::rect metal4 $xs [dict get $p yA] $xa [expr {[dict get $p yA] + $vp}]
    dr::layout::rect metal4 $xg [dict get $p yB] $xb [expr {[dict get $p yB] + $vp}]
}

# gate_pin: the pin iref on Cd's top-plate strap at row A (TopMetal1, one
# tm1_w square).  Returns {irefr RECT}.
proc dr::tap::gate_pin {p pins} {
    set R dr::layout::rule
    set tw [$R tm1_w]
    set xc [expr {[dict get $p xcd] + ([dict get $p xrg] - [$R rg_gap] - [dict get $p xcd]) / 2.0}]
    set yc [expr {[dict get $p yA] + [$R via_big] / 2.0}]
    set r [list [expr {$xc - $tw / 2.0}] [expr {$yc - $tw / 2.0}] [expr {$xc + $tw / 2.0}] [expr {$yc + $tw / 2.0}]]
    dr::layout::pin iref metal6 [expr {[lsearch $pins iref] + 1}] {*}$r
    return [dict create irefr $r]
}

# gds_post: the marking layers of the rhigh stripes (EXTBlock, nSD) in GDS
# file GDS of tap D, when it is gate-biased (dr::layout::polyres_marks).
proc dr::tap::gds_post {d gds} {
    if {![gated $d]} return
    return [dr::layout::polyres_marks $gds [dr::layout::rule rg_marks] {111 0 7 0}]
}
