# tiler.tcl -- assembles N stages into a tap.  Stages abut at pitch P: their
# gnd bus (Metal5), rf bus (TopMetal1) and Metal3 chain join at the edges.
# One guard ring (tied) or one isolated p-well (forward, forward_i) holds the diodes of
# all N stages, so the ring, the tub and the body strap are drawn once: area
# grows less than N x leaf.
#
# Body modes:
#   tied     p+ guard ring around the diodes on gnd; bodies = substrate = gnd.
#   forward, forward_i  p+ ring inside an isolated p-well (nBuLay + NWell ring): the
#            ring is the body, strapped on Metal1 to the NWell ring and from
#            there (via1..via2) to the vbody pin on Metal3.  The tub is thus
#            tied to vbody: p-well/tub junction at 0 V, tub/substrate junction
#            reverse biased by vbody >= 0, so neither ever forward-biases.
#            A p+ substrate tie under the gnd column keeps the substrate on gnd.

namespace eval dr::tap {}

# tub_ptap: nBuLay edge to the p-well tap ring centre: nmosi.b plus half the
# ring, rounded up to the tub step.
proc dr::tap::tub_ptap {} {
    set R dr::layout::rule
    set s [$R tub_step]
    return [expr {ceil(([$R nbl_enc_iso] + [$R ring_w] / 2.0) / $s - 1e-9) * $s}]
}

# ring_room: space [um] the body structure needs around the diode row.
proc dr::tap::ring_room {d} {
    set R dr::layout::rule
    set r [expr {[$R ring_gap] + [$R ring_w] / 2.0}]
    if {[dr::tap::isolated $d]} {
        set r [expr {$r + [tub_ptap] + [$R nw_ring_out]}]
    }
    return [expr {$r + [$R mn_s]}]
}

# tap_cell: draws the N-stage tap of D into cell NAME with pins PINS
# ({rf out gnd ?vbody?}); returns the dict of pin rectangles and buses.
proc dr::tap::tap_cell {d v name pins} {
    set stage ${v}_stage
    load $stage
    set g [stage_geometry $d $v $stage]
    set yc [expr {[dict get $g ny] + [ring_room $d] + ([gated $d] ? [gate_channel] : 0.0)}]
    set p [stage_plan $d $g $yc]
    stage_draw $d $v $p $g
    set n [dict get $d stages]
    set P [dict get $p P]
    load $name
    dr::layout::note top_cell $name
    for {set k 0} {$k < $n} {incr k} {dr::layout::place $stage [expr {$k * $P}] 0}
    # rf bus pieces between the stages' C1 tabs (TopMetal1)
    set yrf [dict get $p yrf]; set tw [dr::layout::rule tm1_w]
    for {set k 1} {$k < $n} {incr k} {
        set x2 [expr {$k * $P + max([dict get $g c1x], $tw)}]
        dr::layout::rect metal6 [expr {($k - 1) * $P}] $yrf $x2 [expr {$yrf + $tw}]
    }
    net_labels $p $n
    set ring [ring_box $p $n]
    set geo [body_draw $d $ring $pins]
    set geo [dict merge $geo [gnd_column $d $p $ring [dict get $geo out_x] $pins]]
    set geo [dict merge $geo [signal_pins $p $n $pins]]
    if {[gated $d]} {set geo [dict merge $geo [gate_pin $p $pins]]}
    return [dict merge $geo [dict create P $P N $n ygb [dict get $p ygb] yrf $yrf]]
}

# net_labels: records (geometry notes, key labels) where the internal nets
# a_k (Metal2 a bar) and o_k (Metal3 chain, k < N) can be named as the hand
# netlist names them.  Not drawn into the GDS: the kit LVS turns every top
# text into a pin, and Magic's flat extraction keeps the hierarchical names
# (stage_k/M2.D) even when these are painted: kept as notes for benches.
proc dr::tap::net_labels {p n} {
    set R dr::layout::rule
    set lw [$R label_w]; set P [dict get $p P]; set ycen [dict get $p ycen]
    set xa [expr {[dict get $p xS1] - [$R bar_ovh]}]
    set yc1 [lindex [chain_y $p] 0]
    set labs {}
    for {set k 1} {$k <= $n} {incr k} {
        set x0 [expr {($k - 1) * $P}]
        lappend labs [list a$k metal2 [expr {$x0 + $xa}] [expr {$ycen - $lw / 2.0}] [expr {$x0 + $xa + $lw}] [expr {$ycen + $lw / 2.0}]]
        if {$k < $n} {
            set xo [expr {$k * $P - [$R label_in]}]
            lappend labs [list o$k metal3 $xo $yc1 [expr {$xo + $lw}] [expr {$yc1 + [$R via_pad]}]]
        }
    }
    dr::layout::note labels $labs
}

# ring_box: centre-line box {x1 y1 x2 y2} of the guard ring around every diode.
proc dr::tap::ring_box {p n} {
    set g [dr::layout::rule ring_gap]
    set P [dict get $p P]
    set top [expr {[dict get $p dh] + $g + ([dict exists $p yA] ? [dr::layout::rule gring_extra] : 0.0)}]
    return [list [expr {[dict get $p xlo] - $g}] [expr {-$g}] \
        [expr {($n - 1) * $P + [dict get $p xm2] + [dict get $p dw] + $g}] $top]
}

# body_draw: guard ring, and in forward mode the isolated p-well, the body
# strap and the vbody pin.  Returns {out_x X vbr RECT}: the body structure's
# left edge and the vbody pin's Metal3 rectangle (for the pair).
proc dr::tap::body_draw {d ring pins} {
    lassign $ring rx1 ry1 rx2 ry2
    dr::layout::set_box $rx1 $ry1 $rx2 $ry2
    sg13g2::subconn_guard_draw
    if {![dr::tap::isolated $d]} {
        return [dict create out_x [expr {$rx1 - [dr::layout::rule ring_w] / 2.0}] vbr {}]
    }
    return [tub_draw $ring $pins]
}

# tub_draw: the isolated p-well around RING, strapped to the vbody pin.
proc dr::tap::tub_draw {ring pins} {
    set R dr::layout::rule
    lassign $ring rx1 ry1 rx2 ry2
    set t [tub_ptap]; set gg [$R nbl_grow]; set vp [$R via_pad]
    dr::layout::set_box [expr {$rx1 - $t}] [expr {$ry1 - $t}] [expr {$rx2 + $t}] [expr {$ry2 + $t}]
    sg13g2::deep_nwell_draw
    # widen nBuLay under the NWell ring: NWell AND nBuLay >= nmosi.d
    dr::layout::rect dnwell [expr {$rx1 - $t - $gg}] [expr {$ry1 - $t - $gg}] [expr {$rx2 + $t + $gg}] [expr {$ry2 + $t + $gg}]
    # body strap: Metal1 from the p+ ring (bottom side) to the NWell ring
    set xb [expr {$rx1 + [$R strap_dx]}]
    set yt [expr {$ry1 - $t - [$R strap_reach]}]
    set strap [list $xb $yt [expr {$xb + [$R strap_w]}] $ry1]
    dr::layout::rect metal1 {*}$strap
    dr::layout::note strap $strap
    # vbody: via1..via2 on the NWell ring contact line, Metal3 pin below
    set xv [expr {$xb + [$R vbody_dx]}]
    dr::layout::rect metal1 $xv [expr {$yt - $vp / 2.0}] [expr {$xv + $vp}] [expr {$yt + $vp / 2.0}]
    dr::layout::stack $xv [expr {$yt - $vp / 2.0}] [expr {$xv + $vp}] [expr {$yt + $vp / 2.0}] 1 3
    set ylo [expr {$yt - $vp / 2.0 - [$R pin_stub]}]
    dr::layout::pin vbody metal3 [expr {[lsearch $pins vbody] + 1}] $xv $ylo [expr {$xv + $vp}] [expr {$yt + $vp / 2.0}]
    set vbr [list $xv $ylo [expr {$xv + $vp}] [expr {$ylo + [$R pin_w]}]]
    return [dict create out_x [expr {$rx1 - $t - [$R nw_ring_out]}] vbr $vbr]
}

# gnd_column: the Metal5 gnd column left of everything (bus -> chain -> ring
# or substrate tie) and the gnd pin.  Returns {xg1 X gndr RECT}.
proc dr::tap::gnd_column {d p ring out_x pins} {
    set R dr::layout::rule
    lassign $ring rx1 ry1
    set vb [$R via_big]; set vp [$R via_pad]; set ygb [dict get $p ygb]
    set xg2 [expr {$out_x - [$R sub_gap]}]; set xg1 [expr {$xg2 - $vb}]
    lassign [chain_y $p] yc1 yc2
    dr::layout::rect metal5 $xg1 [expr {$ry1 - $vb / 2.0}] $xg2 [expr {$ygb + [$R bus_w]}]
    dr::layout::rect metal5 $xg1 $ygb 0 [expr {$ygb + [$R bus_w]}]
    dr::layout::stack $xg1 $yc1 $xg2 $yc2 3 5
    set e [$R via_m_ext]
    dr::layout::rect metal3 $xg1 [expr {$yc1 - $e}] 0 [expr {$yc2 + $e}]
    dr::layout::pin gnd metal3 [expr {[lsearch $pins gnd] + 1}] $xg1 $yc1 $xg2 $yc2
    dr::layout::stack $xg1 [expr {$ry1 - $vb / 2.0}] $xg2 [expr {$ry1 + $vb / 2.0}] 1 5
    if {![dr::tap::isolated $d]} {
        # the guard ring itself is gnd: Metal1 from the column to the ring
        set hw [expr {[$R m1_w] / 2.0}]
        dr::layout::rect metal1 $xg2 [expr {$ry1 - $hw}] $rx1 [expr {$ry1 + $hw}]
    } else {
        # substrate tie under the column
        set e [$R cnt_act_enc]; set ti [$R tie_inset]; set th [$R tie_h]
        dr::layout::rect psd [expr {$xg1 + $ti - $e}] [expr {$ry1 - $th - $e}] [expr {$xg2 - $ti + $e}] [expr {$ry1 + $th + $e}]
        dr::layout::rect psc [expr {$xg1 + $ti}] [expr {$ry1 - $th}] [expr {$xg2 - $ti}] [expr {$ry1 + $th}]
    }
    return [dict create xg1 $xg1 gndr [list $xg1 $yc1 $xg2 $yc2]]
}

# signal_pins: rf and out pins on TopMetal1.  Returns {rfr RECT outr RECT busr X}.
proc dr::tap::signal_pins {p n pins} {
    set R dr::layout::rule
    set tw [$R tm1_w]; set yrf [dict get $p yrf]
    set rfr [list 0 $yrf $tw [expr {$yrf + $tw}]]
    dr::layout::pin rf metal6 [expr {[lsearch $pins rf] + 1}] {*}$rfr
    set xo [expr {($n - 1) * [dict get $p P] + [dict get $p xc2]}]
    set yo [expr {[dict get $p ys1] + [$R via_big] / 2.0}]
    set outr [list [expr {$xo - $tw / 2.0}] [expr {$yo - $tw / 2.0}] [expr {$xo + $tw / 2.0}] [expr {$yo + $tw / 2.0}]]
    dr::layout::pin out metal6 [expr {[lsearch $pins out] + 1}] {*}$outr
    return [dict create rfr $rfr outr $outr busr [expr {$n * [dict get $p P]}]]
}
