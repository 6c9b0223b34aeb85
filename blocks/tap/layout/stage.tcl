# stage.tcl -- the leaf cell: one doubler stage (C1, M1, M2, C2) with its
# local routing.  Stage-local coordinates [um]: devices sit on y = 0..dh,
# the cap row from y = yc up, the gnd bus (Metal5) and rf bus (TopMetal1)
# on top.  Abutting stages at pitch P join their buses and the out_k -> lo_k+1
# chain on Metal3 (out stub on the right edge meets the next lo stub).
#
#   M1_k  d=g=lo  s=a      left device; lo = Metal2 stripe on its drain
#   M2_k  d=g=a   s=out    a = Metal2 bar between M1 source and M2 drain
#   C1_k  rf (TopMetal1) -> a (Metal5)     above M1/M2
#   C2_k  out (TopMetal1) -> gnd (Metal5)  right of C1; out via stack under it

namespace eval dr::tap {}

# stage_geometry: generates the kit devices of variant V into the edit
# cell STAGE (at the origin, moved later) and returns their geometry dict:
# nx ny c1x c1y c2x c2y (cell sizes) and D S G (label positions).
proc dr::tap::stage_geometry {d v stage} {
    set w [dict get $d w]; set l [dict get $d l]
    load ${v}_scratch
    dr::layout::gen sg13_lv_nmos ${v}_nmos 0 0 [list w $w l $l nf 1 m 1 viagate 0 botc 0 guard 0]
    dr::layout::gen cap_cmim ${v}_c1 20 0 [list w [dict get $d c1_w] l [dict get $d c1_l]]
    dr::layout::gen cap_cmim ${v}_c2 60 0 [list w [dict get $d c2_w] l [dict get $d c2_l]]
    set cells [list n ${v}_nmos c1 ${v}_c1 c2 ${v}_c2]
    if {[gated $d]} {lappend cells {*}[gate_cells $d $v]}
    load $stage
    cellname delete ${v}_scratch
    set g [dict create]
    foreach {k c} $cells {
        lassign [dr::layout::bbox_of $c $stage] x1 y1 x2 y2
        dict set g ${k}x [expr {$x2 - $x1}]
        dict set g ${k}y [expr {$y2 - $y1}]
    }
    foreach lab {D S G} {
        dict set g $lab [dr::layout::label_at ${v}_nmos $lab $stage]
    }
    if {[gated $d]} {
        # the rhigh stripes' heads: R1_k top, R2_k bottom of stripe k
        foreach lab {R1_0 R2_0 R1_1 R2_1} {dict set g $lab [dr::layout::label_at ${v}_rg $lab $stage]}
    }
    return $g
}

# m5_gap: Metal5 space [um] next to cap plates of size W x H [um] (Mn.e for
# wide plates, Mn.f above Mn.f_w), plus the generator's plate slack.
proc dr::tap::m5_gap {w h} {
    set R dr::layout::rule
    set s [expr {max($w, $h) > [$R mn_huge_w] ? [$R mn_huge_s] : [$R mn_wide_s]}]
    return [expr {$s + [$R cap_slack]}]
}

# stage_plan: every coordinate of the stage, from device geometry G, the
# variant D and the cap-row height YC [um] chosen by the tiler.
proc dr::tap::stage_plan {d g yc} {
    set R dr::layout::rule
    set dw [dict get $g nx]; set dh [dict get $g ny]
    lassign [dict get $g D] xD yD
    lassign [dict get $g S] xS yS
    set p [dict create dw $dw dh $dh yc $yc]
    # device pitch: Activ space, and an a bar wide enough for one via pad
    set pd [expr {max($dw + max([$R act_s], [$R m1_wide_s]), [$R via_pad] + ($xS - $xD) - 2.0 * [$R bar_ovh])}]
    # the gate-biased doubler's replica diode MR sits left of M1
    set xlo [$R via_pad]
    set xm1 [expr {[gated $d] ? $xlo + $pd + [$R mr_gap] : $xlo}]
    set xm2 [expr {$xm1 + $pd}]
    dict set p xlo $xlo
    dict set p xm1 $xm1
    dict set p xm2 $xm2
    dict set p xD1 [expr {$xm1 + $xD}]
    dict set p xS1 [expr {$xm1 + $xS}]
    dict set p xD2 [expr {$xm2 + $xD}]
    dict set p xS2 [expr {$xm2 + $xS}]
    dict set p ycen [expr {$dh / 2.0}]
    dict set p hb [expr {max([dict get $d w] / 2.0 - [$R bar_inset], [$R via_pad] / 2.0)}]
    set c1x [expr {max([dict get $g c1x], $xm2 + $dw)}]
    set c2x [dict get $g c2x]
    set gap [m5_gap [expr {max($c1x, $c2x)}] [expr {max([dict get $g c1y], [dict get $g c2y])}]]
    dict set p cx1 0.0
    dict set p cx2 [expr {$c1x + $gap}]
    if {[gated $d]} {
        # Cc between C1 and C2 (its bottom plate joins C1's: node a)
        dict set p xcc [dict get $p cx2]
        dict set p cx2 [expr {[dict get $p xcc] + [dict get $g ccx] + $gap}]
    }
    dict set p xc2 [expr {[dict get $p cx2] + $c2x / 2.0}]
    dict set p P   [expr {[dict get $p cx2] + $c2x + $gap}]
    dict set p ys1 [expr {[dict get $p ycen] - [dict get $p hb]}]
    set top [expr {$yc + max([dict get $g c1y], [dict get $g c2y])}]
    if {[gated $d]} {set p [gate_plan $d $g $p $gap]; set top [dict get $p top]}
    dict set p ygb [expr {$top + $gap}]
    dict set p yrf [expr {[dict get $p ygb] + [$R bus_w] + [$R mn_s]}]
    dict set p ytop [expr {[dict get $p yrf] + [$R tm1_w]}]
    return $p
}

# chain_y: {y1 y2} [um] of the Metal3 out -> lo chain of plan P.
proc dr::tap::chain_y {p} {
    set R dr::layout::rule
    set y1 [expr {[dict get $p ys1] + [$R via_big] / 2.0 - [$R via_pad] / 2.0}]
    return [list $y1 [expr {$y1 + [$R via_pad]}]]
}

# stage_draw_devices: places M1, M2, C1, C2 of plan P and records the notes
# the planted faults use.
proc dr::tap::stage_draw_devices {d v p} {
    dr::layout::place ${v}_nmos [dict get $p xm1] 0 M1
    dr::layout::place ${v}_nmos [dict get $p xm2] 0 M2
    dr::layout::place ${v}_c1 [dict get $p cx1] [dict get $p yc] C1
    dr::layout::place ${v}_c2 [dict get $p cx2] [dict get $p yc] C2
    dr::layout::note stage_cell ${v}_stage
    dr::layout::note m2_ll [list [dict get $p xm2] 0]
    dr::layout::note c2_ll [list [dict get $p cx2] [dict get $p yc]]
    dr::layout::note w [dict get $d w]
    dr::layout::note l [dict get $d l]
}

# stage_draw_gates: Metal1 gate straps, gate pad -> own drain column.
proc dr::tap::stage_draw_gates {p g} {
    set R dr::layout::rule
    lassign [dict get $g G] xG yG
    set hw [expr {[$R m1_w] / 2.0}]
    foreach xm [list [dict get $p xm1] [dict get $p xm2]] xd [list [dict get $p xD1] [dict get $p xD2]] {
        set xg [expr {$xm + $xG}]
        dr::layout::rect metal1 [expr {$xd - $hw}] [dict get $p ycen] [expr {$xd + $hw}] [expr {$yG + $hw}]
        dr::layout::rect metal1 [expr {$xd - $hw}] [expr {$yG - $hw}] [expr {$xg + [$R gate_reach]}] [expr {$yG + $hw}]
    }
}

# stage_draw_a: node a, Metal2 bar M1.S..M2.D, stack to Metal5, strap up
# into the C1 bottom plate.
proc dr::tap::stage_draw_a {p} {
    set R dr::layout::rule
    set ycen [dict get $p ycen]; set hb [dict get $p hb]; set vp [$R via_pad]
    set xa1 [expr {[dict get $p xS1] - [$R bar_ovh]}]
    set xa2 [expr {[dict get $p xD2] + [$R bar_ovh]}]
    dr::layout::rect metal2 $xa1 [expr {$ycen - $hb}] $xa2 [expr {$ycen + $hb}]
    dr::layout::stack $xa1 [expr {$ycen + $hb - $vp}] $xa2 [expr {$ycen + $hb}] 2 5
    dr::layout::note a_via [list $xa1 [expr {$ycen + $hb - $vp}] $xa2 [expr {$ycen + $hb}]]
    dr::layout::rect metal5 $xa1 [expr {$ycen + $hb - $vp}] $xa2 [expr {[dict get $p yc] + [$R mim_m5_enc]}]
}

# stage_draw_out: node out, Metal2 bar M2.S -> stack to TopMetal1 under C2,
# strap up into the C2 top plate.
proc dr::tap::stage_draw_out {p g} {
    set R dr::layout::rule
    set vb [$R via_big]; set tw [$R tm1_w]
    set xc2 [dict get $p xc2]; set ys1 [dict get $p ys1]
    set xo1 [expr {$xc2 - $vb / 2.0}]; set xo2 [expr {$xc2 + $vb / 2.0}]
    dr::layout::rect metal2 [expr {[dict get $p xS2] - [$R bar_ovh]}] $ys1 $xo2 [expr {$ys1 + $vb}]
    dr::layout::stack $xo1 $ys1 $xo2 [expr {$ys1 + $vb}] 2 5
    dr::layout::stack $xo1 $ys1 $xo2 [expr {$ys1 + $vb}] 5 6
    dr::layout::note out_m5 [list $xo1 $ys1 $xo2 [expr {$ys1 + $vb}]]
    dr::layout::rect metal6 [expr {$xc2 - $tw / 2.0}] [expr {$ys1 + $vb / 2.0 - $tw / 2.0}] \
        [expr {$xc2 + $tw / 2.0}] [expr {[dict get $p yc] + [dict get $g c2y] / 2.0}]
}

# stage_draw_chain: Metal3 chain, lo stub on the left edge, out stub to the
# right edge (abutting stages join them).
proc dr::tap::stage_draw_chain {p} {
    set R dr::layout::rule
    lassign [chain_y $p] yc1 yc2
    set e [$R via_m_ext]
    set xr [expr {[dict get $p xD1] + [$R bar_ovh]}]
    dr::layout::stack [expr {$xr - [$R via_pad]}] $yc1 $xr $yc2 2 3
    dr::layout::rect metal3 0 [expr {$yc1 - $e}] [expr {$xr + $e}] [expr {$yc2 + $e}]
    if {[dict exists $p yA]} return
    set xo1 [expr {[dict get $p xc2] - [$R via_big] / 2.0}]
    dr::layout::rect metal3 $xo1 [expr {$yc1 - $e}] [dict get $p P] [expr {$yc2 + $e}]
}

# stage_draw_buses: gnd (C2 plate tab up to the Metal5 bus across the stage)
# and rf (C1 top plate tab up to a TopMetal1 bus over C1; the tiler joins
# the stages' pieces; none runs over the last C2, which would load rf).
proc dr::tap::stage_draw_buses {p g} {
    set R dr::layout::rule
    set yc [dict get $p yc]; set ygb [dict get $p ygb]; set yrf [dict get $p yrf]
    set cx1 [dict get $p cx1]; set cx2 [dict get $p cx2]; set tw [$R tm1_w]
    dr::layout::rect metal5 $cx2 [expr {$yc + [dict get $g c2y] / 2.0}] [expr {$cx2 + [dict get $g c2x]}] [expr {$ygb + [$R bus_w]}]
    dr::layout::rect metal5 0 $ygb [dict get $p P] [expr {$ygb + [$R bus_w]}]
    set xr [expr {$cx1 + [dict get $g c1x] / 2.0}]
    dr::layout::rect metal6 [expr {$xr - $tw / 2.0}] [expr {$yc + [dict get $g c1y] / 2.0}] [expr {$xr + $tw / 2.0}] $yrf
    dr::layout::rect metal6 0 $yrf [expr {max([dict get $g c1x], $tw)}] [expr {$yrf + $tw}]
}

# stage_draw: draws the stage into the edit cell from plan P and geometry G.
proc dr::tap::stage_draw {d v p g} {
    stage_draw_devices $d $v $p
    if {[gated $d]} {gate_draw $d $v $p $g} else {stage_draw_gates $p $g}
    stage_draw_a $p
    stage_draw_out $p $g
    stage_draw_chain $p
    stage_draw_buses $p $g
}
