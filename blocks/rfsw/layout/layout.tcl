# layout.tcl -- Magic drawing of the series-shunt RF switch leaf.
#   MS p1-p2, MH p2-gnd: sg13_hv_nmos from the kit generator, 5 um fingers,
#   gate contacts on the bottom only (conn_gates: one Metal1 gate bus), the
#   generator's guard ring as the body tie (its Metal1 open at the bottom,
#   where the gate leaves); RGS, RGH: rppd gate resistors (kit generator).
#
# Floorplan (um, bottom to top):
#
#      RGS ctl(right) ...................... gs(left)      rppd rows, heads
#      RGH ctlb(right) ..................... gh(left)      left and right
#      p1 ================================                Metal2 bus <- even stripes of MS
#  |  |  [ MS, 2 x nf stripes ]            |               Metal2 stripes over the device
#  |  |  gs run (Metal1) <- gate bus        | gnd strap    (Metal1, ties the rings)
#  |  |  p2 ====================================== p2     Metal2 bus <- odd MS, even MH stripes
#  |  |  [ MH ]                             |
#  |  |  gh run (Metal1) <- gate bus        |
#  |  |  gnd ====================================         Metal2 bus <- odd MH stripes
#  ^  ^ Metal3 drops from the resistor heads to the gate runs (gs outer, gh inner)
#
# Drain stripes leave the device upwards, source stripes downwards, both in
# Metal2 over the generator's S/D Metal2; the gate runs are Metal1 below
# each device and reach the Metal3 drops through via stacks.  Hooks:
# dr::rfsw::draw (the cell), dr::rfsw::gds_post (rppd EXTBlock).
# Procs used by the loopback kind: switch_into (draws one switch into the
# loaded cell and returns its port geometry).

dr::kind::source_part atten layout/layout.tcl

dr::layout::rules_add {
    sw_sd_w      {value 0.38  why "sg13_hv_nmos generator: S/D stripe width, so the stripe pitch is L + 0.38"}
    sw_m2_w      {value 0.20  why "sg13_hv_nmos generator: S/D Metal2 stripe width (Mn.a 0.20)"}
    sw_gbus_lo   {value 0.30  why "sg13_hv_nmos generator (conn_gates): bottom gate-bus Metal1 bottom, below the finger's bottom edge"}
    sw_ring_m1   {value 0.59  why "sg13_hv_nmos generator (guard): guard-ring side Metal1 outer edge beyond the outer stripe centre"}
    sw_tgo_y     {value 1.01  why "sg13_hv_nmos generator: ThickGateOx edge beyond the finger's top/bottom edge"}
    sw_run_top   {value 0.70  why "gate run top this far below the finger's bottom edge (ring side Metal1 ends 0.33 below it: M1.b 0.18 kept)"}
    sw_run_h     {value 0.40  why "gate run Metal1 height (M1.a 0.16; via stack landing)"}
    sw_bus_gap   {value 1.10  why "finger edge to the Metal2 bus (clear of the ring, TGO and the gate run)"}
    sw_bus_w     {value 1.00  why "Metal2 bus width (p1, p2, gnd)"}
    sw_dev_gap   {value 0.60  why "p2 bus to MH's ThickGateOx (TGO spacing and M1.b kept with margin)"}
    sw_strap_gap {value 0.60  why "device cell edge to the Metal1 gnd strap"}
    sw_strap_w   {value 1.00  why "Metal1 gnd strap width"}
    sw_stub_hw   {value 0.25  why "half height of the Metal1 ring-to-strap stubs"}
    sw_drop_w    {value 0.40  why "Metal3 drop width (resistor head to gate run)"}
    sw_drop_gap  {value 0.80  why "space between the two Metal3 drops and to the devices (Mn.b 0.21 with margin)"}
    sw_res_gap   {value 1.00  why "rppd bbox to bbox and to the p1 bus (pSD/Activ spaces of the rings)"}
    sw_head_in   {value 0.105 why "rppd generator: head Metal2 pad inner edge to body end is 0.055; via landing inset 0.105 (with Vn.c1 0.05 around)"}
    sw_head_d    {value 0.27  why "via landing depth along the resistor (0.37 head pad less two 0.05 endcaps)"}
    sw_head_hw   {value 0.13  why "half width of the via landing across the resistor (0.36 head pad less 0.05 each side)"}
    sw_pad_hw    {value 0.30  why "half width of the head's Metal2/Metal3 pads: 0.37 x 0.60 >= M2.d/M3.d 0.144 um^2"}
    sw_via_hw    {value 0.15  why "half size of the gate-run via stack landing (Metal1 0.40 with Vn.c1 0.05)"}
    sw_port_len  {value 1.00  why "port Metal2 beyond the drawn devices"}
    sw_pin_in    {value 0.30  why "pin label inside the cell edge"}
}

# sw_paint: paints LAYERS into the box X1 Y1 X2 Y2 [um] of the edit cell.
proc dr::rfsw::sw_paint {x1 y1 x2 y2 layers} {
    foreach l $layers {dr::layout::rect $l $x1 $y1 $x2 $y2}
}

# hv_place: draws sg13_hv_nmos NAME (NF fingers of FW x L um) with its bbox
# lower-left at X Y [um]; returns dict cx cy (centre), bbox, nf, p (pitch).
proc dr::rfsw::hv_place {name nf fw l x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_hv_nmos $name w $fw l $l nf $nf m 1 guard 1 gbc 0 full_metal 0 \
        viagate 0 botc 1 topc 1 conn_gates 1
    lassign [dr::layout::inst_move $name $x $y] x1 y1 x2 y2
    set x1 [expr {$x1 / 1.0}]
    return [dict create cx [expr {($x1 + $x2) / 2.0}] cy [expr {($y1 + $y2) / 2.0}] \
        bbox [list $x1 $y1 $x2 $y2] nf $nf fw $fw p [expr {$l + [dr::layout::rule sw_sd_w]}]]
}

# stripe_x: x [um] of S/D stripe K (0..nf) of device geometry G.
proc dr::rfsw::stripe_x {g k} {
    return [expr {[dict get $g cx] + ($k - [dict get $g nf] / 2.0) * [dict get $g p]}]
}

# stripes_to: Metal2 from the stripes of parity PAR (0 even, 1 odd) of G
# up (DIR 1) or down (DIR -1) to Y [um].
proc dr::rfsw::stripes_to {g par y} {
    set hw [expr {[dr::layout::rule sw_m2_w] / 2.0}]
    for {set k $par} {$k <= [dict get $g nf]} {incr k 2} {
        set x [stripe_x $g $k]
        sw_paint [expr {$x - $hw}] [dict get $g cy] [expr {$x + $hw}] $y metal2
    }
}

# gate_run: the Metal1 gate exit of G (from the gate bus at the first
# stripe down to the run) and the run to X [um]; returns the run's {y1 y2}.
proc dr::rfsw::gate_run {g x} {
    set R dr::layout::rule
    set yb [expr {[dict get $g cy] - [dict get $g fw] / 2.0}]
    set y2 [expr {$yb - [$R sw_run_top]}]
    set y1 [expr {$y2 - [$R sw_run_h]}]
    set x0 [stripe_x $g 0]
    sw_paint $x0 $y1 [expr {$x0 + [$R sw_run_h]}] [expr {$yb - [$R sw_gbus_lo] + 0.01}] metal1
    sw_paint $x $y1 [expr {$x0 + [$R sw_run_h]}] $y2 metal1
    return [list $y1 $y2]
}

# rg_place: rppd NAME of D rotated (heads left and right) with bbox
# lower-left at X Y; returns dict cx cy bbox l.
proc dr::rfsw::rg_place {d name x y} {
    set g [rg_geometry $d]
    set bb [dr::atten::rppd_place $name [dict get $g w] [dict get $g l] 90 $x $y]
    lassign $bb x1 y1 x2 y2
    return [dict create cx [expr {($x1 + $x2) / 2.0}] cy [expr {($y1 + $y2) / 2.0}] bbox $bb l [dict get $g l]]
}

# head_via: Metal2-Metal3 via on head SIDE (-1 left, 1 right) of resistor
# geometry G; returns {x y} of the landing centre.
proc dr::rfsw::head_via {g side} {
    set R dr::layout::rule
    set xi [expr {[dict get $g cx] + $side * ([dict get $g l] / 2.0 + [$R sw_head_in])}]
    set xo [expr {$xi + $side * [$R sw_head_d]}]
    set cy [dict get $g cy]; set hw [$R sw_head_hw]
    dr::layout::stack [expr {min($xi, $xo)}] [expr {$cy - $hw}] [expr {max($xi, $xo)}] [expr {$cy + $hw}] 2 3
    set pw [$R sw_pad_hw]
    sw_paint [expr {min($xi, $xo) - 0.05}] [expr {$cy - $pw}] [expr {max($xi, $xo) + 0.05}] [expr {$cy + $pw}] {metal2 metal3}
    return [list [expr {($xi + $xo) / 2.0}] $cy]
}

# place_devices: MS and MH of D stacked (MS above), left edges at X0;
# returns dict ms mh (device geometries) and the bus rows.
proc dr::rfsw::place_devices {d x0 sfx} {
    set R dr::layout::rule
    set fw [dict get $d finger_w]; set l [dict get $d l]
    set ns [fingers $d [dict get $d w_series]]; set nh [fingers $d [dict get $d w_shunt]]
    set gh [hv_place MH$sfx $nh $fw $l $x0 0]
    set hy [expr {[dict get $gh cy] + $fw / 2.0}]
    # MH's ThickGateOx top, the gap, then the p2 bus and MS above it
    set p2y1 [expr {$hy + [$R sw_tgo_y] + [$R sw_dev_gap]}]
    set p2y2 [expr {$p2y1 + [$R sw_bus_w]}]
    set ms_cy [expr {$p2y2 + [$R sw_bus_gap] + $fw / 2.0}]
    lassign [dict get $gh bbox] bx1 by1 bx2 by2
    set gs [hv_place MS$sfx $ns $fw $l $x0 [expr {$ms_cy - ($by2 - $by1) / 2.0}]]
    set p1y1 [expr {[dict get $gs cy] + $fw / 2.0 + [$R sw_bus_gap]}]
    set gy2 [expr {[dict get $gh cy] - $fw / 2.0 - [$R sw_bus_gap]}]
    return [dict create ms $gs mh $gh p1 [list $p1y1 [expr {$p1y1 + [$R sw_bus_w]}]] \
        p2 [list $p2y1 $p2y2] gnd [list [expr {$gy2 - [$R sw_bus_w]}] $gy2]]
}

# route_buses: the three Metal2 buses of geometry G (devices DV) from XL to
# XR and the stripes into them: MS even -> p1, MS odd -> p2, MH even -> p2,
# MH odd -> gnd.
proc dr::rfsw::route_buses {dv xl xr} {
    set ms [dict get $dv ms]; set mh [dict get $dv mh]
    foreach {bus xa xb} [list p1 $xl [expr {[stripe_x $ms [dict get $ms nf]] + 0.5}] p2 [stripe_x $ms 0] $xr gnd [stripe_x $mh 0] $xr] {
        lassign [dict get $dv $bus] y1 y2
        sw_paint [expr {min($xa, [stripe_x $ms 0]) - 0.1}] $y1 $xb $y2 metal2
    }
    stripes_to $ms 0 [lindex [dict get $dv p1] 0]
    stripes_to $ms 1 [lindex [dict get $dv p2] 1]
    stripes_to $mh 0 [lindex [dict get $dv p2] 0]
    stripes_to $mh 1 [lindex [dict get $dv gnd] 1]
}

# route_gnd: the Metal1 gnd strap at XS (right of both devices) from the
# gnd bus up to YTOP, the ring stubs of both devices (and of the resistor
# geometries RGS) into it, and the Via1 array onto the gnd bus.
proc dr::rfsw::route_gnd {dv xs ytop rgs} {
    set R dr::layout::rule
    set sw [$R sw_strap_w]; set hw [$R sw_stub_hw]
    lassign [dict get $dv gnd] gy1 gy2
    sw_paint $xs $gy1 [expr {$xs + $sw}] $ytop metal1
    sw_paint [stripe_x [dict get $dv mh] 0] $gy1 [expr {$xs + $sw}] $gy2 metal2
    dr::layout::stack [expr {$xs + 0.15}] [expr {$gy1 + 0.15}] [expr {$xs + $sw - 0.15}] [expr {$gy2 - 0.15}] 1 2
    foreach k {ms mh} {
        set g [dict get $dv $k]
        set xr [expr {[stripe_x $g [dict get $g nf]] + [$R sw_ring_m1] - 0.1}]
        sw_paint $xr [expr {[dict get $g cy] - $hw}] $xs [expr {[dict get $g cy] + $hw}] metal1
    }
    foreach g $rgs {
        lassign [dict get $g bbox] x1 y1 x2 y2
        set xr [expr {$x2 - [dr::layout::rule ring_m1_in] - 0.05}]
        sw_paint $xr [expr {[dict get $g cy] - $hw}] $xs [expr {[dict get $g cy] + $hw}] metal1
    }
}

# drop: Metal3 from head landing HEAD {x y} left to X, down to the gate
# run RUN {y1 y2}, and the via stack Metal1-Metal3 there.
proc dr::rfsw::drop {head x run} {
    set R dr::layout::rule
    set hw [expr {[$R sw_drop_w] / 2.0}]
    lassign $head hx hy
    lassign $run ry1 ry2
    set ym [expr {($ry1 + $ry2) / 2.0}]
    sw_paint [expr {$x - $hw}] [expr {$hy - $hw}] $hx [expr {$hy + $hw}] metal3
    sw_paint [expr {$x - $hw}] [expr {$ym - $hw}] [expr {$x + $hw}] [expr {$hy + $hw}] metal3
    set v [$R sw_via_hw]
    dr::layout::stack [expr {$x - $v}] [expr {$ym - $v}] [expr {$x + $v}] [expr {$ym + $v}] 1 3
}

# switch_into: one switch of D (device names with suffix SFX) into the edit
# cell, devices' left edge at X0, gnd bus bottom near 0; returns dict of
# its port points (p1 p2 ctl ctlb gnd: {x y} on Metal2) and bbox.
proc dr::rfsw::switch_into {d sfx} {
    set R dr::layout::rule
    set dg [$R sw_drop_gap]; set dw [$R sw_drop_w]
    # the two Metal3 drops left of the devices: gs outer (xa), gh inner (xb)
    set xa 0.0
    set xb [expr {$xa + $dw + $dg}]
    set x0 [expr {$xb + $dw / 2.0 + $dg}]
    set dv [place_devices $d $x0 $sfx]
    set ms [dict get $dv ms]; set mh [dict get $dv mh]
    # resistor rows above the p1 bus: RGH, then RGS
    set gap [$R sw_res_gap]
    set y [expr {[lindex [dict get $dv p1] 1] + $gap}]
    set rh [rg_place $d RGH$sfx $x0 $y]
    set rs [rg_place $d RGS$sfx $x0 [expr {[lindex [dict get $rh bbox] 3] + $gap}]]
    # the gnd strap right of everything (devices and resistor rows)
    set devr [tcl::mathfunc::max [lindex [dict get $ms bbox] 2] [lindex [dict get $mh bbox] 2] [lindex [dict get $rs bbox] 2]]
    set xs [expr {$devr + [$R sw_strap_gap]}]
    set xl [expr {$xa - $dw / 2.0 - [$R sw_port_len]}]
    set xr [expr {$xs + [$R sw_strap_w] + [$R sw_port_len]}]
    route_buses $dv $xl $xr
    # gate runs out to the drops
    set run_s [gate_run $ms [expr {$xa - $dw / 2.0}]]
    set run_h [gate_run $mh [expr {$xb - $dw / 2.0}]]
    drop [head_via $rs -1] $xa $run_s
    drop [head_via $rh -1] $xb $run_h
    set ytop [lindex [dict get $rs bbox] 3]
    route_gnd $dv $xs [expr {[dict get $rs cy] + [$R sw_stub_hw]}] [list $rh $rs]
    # control stubs: Metal2 from the right heads to the right edge
    set pts [dict create]
    foreach {pin g} [list ctl $rs ctlb $rh] {
        lassign [head_via $g 1] hx hy
        sw_paint $hx [expr {$hy - 0.18}] $xr [expr {$hy + 0.18}] metal2
        dict set pts $pin [list [expr {$xr - [$R sw_pin_in]}] $hy]
    }
    set mid {{y1 y2} {expr {($y1 + $y2) / 2.0}}}
    dict set pts p1 [list [expr {$xl + [$R sw_pin_in]}] [apply $mid {*}[dict get $dv p1]]]
    dict set pts p2 [list [expr {$xr - [$R sw_pin_in]}] [apply $mid {*}[dict get $dv p2]]]
    dict set pts gnd [list [expr {$xr - [$R sw_pin_in]}] [apply $mid {*}[dict get $dv gnd]]]
    dict set pts bbox [list $xl [lindex [dict get $dv gnd] 0] $xr $ytop]
    return $pts
}

# pins_at: labels PINS (names) at the points PTS on Metal2, made ports.
proc dr::rfsw::pins_at {pins pts} {
    foreach name $pins {
        lassign [dict get $pts $name] x y
        dr::layout::set_box $x $y $x $y
        label $name c metal2
        port make
    }
    select clear
}

# draw: the hook lib/layout_build.tcl calls: the switch of D into CELL.
proc dr::rfsw::draw {d cell pins} {
    pins_at $pins [switch_into $d ""]
}

# gds_post: EXTBlock over the rppd gate resistors (the attenuator's fix of
# Magic 8.3.629's missing EXTBlock output, blocks/atten/layout/layout.tcl).
proc dr::rfsw::gds_post {d gds} {
    return [dr::atten::gds_post $d $gds]
}
