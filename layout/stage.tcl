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

namespace eval dr::layout {}

# stage_devices: generates the kit devices of variant V into the edit cell
# STAGE (at the origin, moved later) and returns their geometry dict.
proc dr::layout::stage_devices {d v stage} {
    if {[dict get $d nf] != 1} {
        error "layout: key 'nf' = [dict get $d nf] not drawn yet, allowed 1 (one finger per diode)"
    }
    set w [dict get $d w]; set l [dict get $d l]
    # generate in a scratch cell that is deleted afterwards
    load ${v}_scratch
    gen sg13_lv_nmos ${v}_nmos 0 0 [list w $w l $l nf 1 m 1 viagate 0 botc 0 guard 0]
    gen cap_cmim ${v}_c1 20 0 [list w [dict get $d c1_w] l [dict get $d c1_l]]
    gen cap_cmim ${v}_c2 60 0 [list w [dict get $d c2_w] l [dict get $d c2_l]]
    load $stage
    cellname delete ${v}_scratch
    set g [dict create]
    foreach {k c} [list n ${v}_nmos c1 ${v}_c1 c2 ${v}_c2] {
        lassign [bbox_of $c $stage] x1 y1 x2 y2
        dict set g ${k}x [expr {$x2 - $x1}]
        dict set g ${k}y [expr {$y2 - $y1}]
    }
    foreach lab {D S G} {
        dict set g $lab [label_at ${v}_nmos $lab $stage]
    }
    return $g
}

# stage_plan: every coordinate of the stage, from device geometry G, the
# variant D and the cap-row height YC [um] chosen by the tiler.
proc dr::layout::stage_plan {d g yc} {
    set dw [dict get $g nx]; set dh [dict get $g ny]
    lassign [dict get $g D] xD yD
    lassign [dict get $g S] xS yS
    set w [dict get $d w]
    set p [dict create dw $dw dh $dh yc $yc]
    set xm1 [rule via_pad]
    # device pitch: Activ space, and an a bar wide enough for one via pad
    set pd [expr {max($dw + max([rule act_s], [rule m1_wide_s]), [rule via_pad] + ($xS - $xD) - 0.2)}]
    set xm2 [expr {$xm1 + $pd}]
    dict set p xm1 $xm1; dict set p xm2 $xm2
    dict set p xD1 [expr {$xm1 + $xD}]; dict set p xS1 [expr {$xm1 + $xS}]
    dict set p xD2 [expr {$xm2 + $xD}]; dict set p xS2 [expr {$xm2 + $xS}]
    dict set p ycen [expr {$dh / 2.0}]
    dict set p hb [expr {max($w / 2.0 - 0.1, [rule via_pad] / 2.0)}]
    set c1x [dict get $g c1x]; set c2x [dict get $g c2x]
    set c1x [expr {max($c1x, $xm2 + $dw)}]
    dict set p cx1 0.0
    set c1y [dict get $g c1y]; set c2y [dict get $g c2y]
    set gap [m5_gap [expr {max($c1x, $c2x)}] [expr {max($c1y, $c2y)}]]
    dict set p cx2 [expr {$c1x + $gap}]
    dict set p xc2 [expr {[dict get $p cx2] + $c2x / 2.0}]
    dict set p P   [expr {[dict get $p cx2] + $c2x + $gap}]
    # out stack and the Metal3 chain
    dict set p ys1 [expr {[dict get $p ycen] - [dict get $p hb]}]
    set top [expr {$yc + max([dict get $g c1y], [dict get $g c2y])}]
    dict set p ygb [expr {$top + $gap}]
    dict set p yrf [expr {[dict get $p ygb] + [rule bus_w] + [rule mn_s]}]
    dict set p ytop [expr {[dict get $p yrf] + [rule tm1_w]}]
    return $p
}

# stage_draw: draws the stage into the edit cell from plan P and geometry G.
proc dr::layout::stage_draw {d v p g} {
    foreach k [dict keys $p] {set $k [dict get $p $k]}
    set c1x [dict get $g c1x]; set c1y [dict get $g c1y]
    set c2x [dict get $g c2x]; set c2y [dict get $g c2y]
    lassign [dict get $g G] xG yG
    set vp [rule via_pad]; set vb [rule via_big]; set tw [rule tm1_w]
    # devices and caps
    place ${v}_nmos $xm1 0 M1
    place ${v}_nmos $xm2 0 M2
    place ${v}_c1 $cx1 $yc C1
    place ${v}_c2 $cx2 $yc C2
    note stage_cell ${v}_stage
    note m2_ll [list $xm2 0]
    note c2_ll [list $cx2 $yc]
    note w [dict get $d w]
    note l [dict get $d l]
    # gate straps (Metal1): gate pad -> own drain column, up to the pad top
    foreach xm [list $xm1 $xm2] xd [list $xD1 $xD2] {
        set xg [expr {$xm + $xG}]
        rect metal1 [expr {$xd - [rule m1_w] / 2.0}] [expr {$ycen}] [expr {$xd + [rule m1_w] / 2.0}] [expr {$yG + 0.08}]
        rect metal1 [expr {$xd - [rule m1_w] / 2.0}] [expr {$yG - 0.08}] [expr {$xg + 0.13}] [expr {$yG + 0.08}]
    }
    # a: Metal2 bar M1.S..M2.D, stack to Metal5, strap up into the C1 plate
    set xa1 [expr {$xS1 - 0.1}]; set xa2 [expr {$xD2 + 0.1}]
    rect metal2 $xa1 [expr {$ycen - $hb}] $xa2 [expr {$ycen + $hb}]
    stack $xa1 [expr {$ycen + $hb - $vp}] $xa2 [expr {$ycen + $hb}] 2 5
    note a_via [list $xa1 [expr {$ycen + $hb - $vp}] $xa2 [expr {$ycen + $hb}]]
    rect metal5 $xa1 [expr {$ycen + $hb - $vp}] $xa2 [expr {$yc + [rule mim_m5_enc]}]
    # out: Metal2 bar M2.S -> stack to TopMetal1 under C2, strap up into C2
    set xo1 [expr {$xc2 - $vb / 2.0}]; set xo2 [expr {$xc2 + $vb / 2.0}]
    rect metal2 [expr {$xS2 - 0.1}] $ys1 $xo2 [expr {$ys1 + $vb}]
    stack $xo1 $ys1 $xo2 [expr {$ys1 + $vb}] 2 5
    stack $xo1 $ys1 $xo2 [expr {$ys1 + $vb}] 5 6
    note out_m5 [list $xo1 $ys1 $xo2 [expr {$ys1 + $vb}]]
    rect metal6 [expr {$xc2 - $tw / 2.0}] [expr {$ys1 + $vb / 2.0 - $tw / 2.0}] \
        [expr {$xc2 + $tw / 2.0}] [expr {$yc + $c2y / 2.0}]
    # Metal3 chain: lo stub on the left edge, out stub to the right edge
    set yc1 [expr {$ys1 + $vb / 2.0 - $vp / 2.0}]; set yc2 [expr {$yc1 + $vp}]
    set e [rule via_m_ext]
    stack [expr {$xD1 - 0.4}] $yc1 [expr {$xD1 + 0.1}] $yc2 2 3
    rect metal3 0 [expr {$yc1 - $e}] [expr {$xD1 + 0.1 + $e}] [expr {$yc2 + $e}]
    rect metal3 $xo1 [expr {$yc1 - $e}] $P [expr {$yc2 + $e}]
    # gnd: C2 plate tab up to the Metal5 bus across the stage
    rect metal5 $cx2 [expr {$yc + $c2y / 2.0}] [expr {$cx2 + $c2x}] [expr {$ygb + [rule bus_w]}]
    rect metal5 0 $ygb $P [expr {$ygb + [rule bus_w]}]
    # rf: C1 top plate tab up to a TopMetal1 bus over C1 (the tiler joins the
    # stages' pieces; none runs over the last C2, which would load rf)
    set xr [expr {$cx1 + $c1x / 2.0}]
    rect metal6 [expr {$xr - $tw / 2.0}] [expr {$yc + $c1y / 2.0}] [expr {$xr + $tw / 2.0}] $yrf
    rect metal6 0 $yrf [expr {max($c1x, $tw)}] [expr {$yrf + $tw}]
}
