# tiler.tcl -- assembles N stages into a tap, and two taps into a pair.
# Stages abut at pitch P: their gnd bus (Metal5), rf bus (TopMetal1) and
# Metal3 chain join at the edges.  One guard ring (tied) or one isolated
# p-well (forward) holds the diodes of all N stages, so the ring, the tub
# and the body strap are drawn once: area grows less than N x leaf.
#
# Body modes:
#   tied     p+ guard ring around the diodes on gnd; bodies = substrate = gnd.
#   forward  p+ ring inside an isolated p-well (nBuLay + NWell ring): the
#            ring is the body, strapped on Metal1 to the NWell ring and from
#            there (via1..via2) to the vbody pin on Metal3.  The tub is thus
#            tied to vbody: p-well/tub junction at 0 V, tub/substrate junction
#            reverse biased by vbody >= 0, so neither ever forward-biases.
#            A p+ substrate tie under the gnd column keeps the substrate on gnd.

namespace eval dr::layout {}

# ring_room: space [um] the body structure needs around the diode row.
proc dr::layout::ring_room {d} {
    set r [expr {[rule ring_gap] + [rule ring_w] / 2.0}]
    if {[dict get $d body] eq "forward"} {
        set r [expr {$r + [rule tub_ptap] + [rule nw_ring_out]}]
    }
    return [expr {$r + [rule mn_s]}]
}

# tap_cell: draws the N-stage tap of D into cell NAME with pins PINS
# ({rf out gnd ?vbody?}); returns the dict {P N x1 y1 x2 y2}.
proc dr::layout::tap_cell {d v name pins} {
    set stage ${v}_stage
    load $stage
    set g [stage_devices $d $v $stage]
    set room [ring_room $d]
    set yc [expr {[dict get $g ny] + $room}]
    set p [stage_plan $d $g $yc]
    stage_draw $d $v $p $g
    set n [dict get $d stages]
    set P [dict get $p P]
    load $name
    note top_cell $name
    for {set k 0} {$k < $n} {incr k} {place $stage [expr {$k * $P}] 0}
    # rf bus pieces between the stages' C1 tabs (TopMetal1)
    set yrf [dict get $p yrf]
    for {set k 1} {$k < $n} {incr k} {
        set x2 [expr {$k * $P + max([dict get $g c1x], [rule tm1_w])}]
        rect metal6 [expr {($k - 1) * $P}] $yrf $x2 [expr {$yrf + [rule tm1_w]}]
    }
    net_labels $p $n
    set geo [body_draw $d $p $n $pins]
    return [dict merge $geo [dict create P $P N $n ygb [dict get $p ygb] yrf [dict get $p yrf]]]
}

# net_labels: records (geometry notes, key labels) where the internal nets
# a_k (Metal2 a bar) and o_k (Metal3 chain, k < N) can be named as the hand
# netlist names them.  Not drawn into the GDS: the kit LVS turns every top
# text into a pin, and Magic's flat extraction keeps the hierarchical names
# (stage_k/M2.D) even when these are painted: kept as notes for benches.
proc dr::layout::net_labels {p n} {
    set labs {}
    foreach k [dict keys $p] {set $k [dict get $p $k]}
    set xa [expr {$xS1 - 0.1}]
    set yc1 [expr {$ys1 + [rule via_big] / 2.0 - [rule via_pad] / 2.0}]
    for {set k 1} {$k <= $n} {incr k} {
        set x0 [expr {($k - 1) * $P}]
        lappend labs [list a$k metal2 [expr {$x0 + $xa}] [expr {$ycen - 0.1}] [expr {$x0 + $xa + 0.2}] [expr {$ycen + 0.1}]]
        if {$k < $n} {
            set xo [expr {$k * $P - 0.3}]
            lappend labs [list o$k metal3 $xo $yc1 [expr {$xo + 0.2}] [expr {$yc1 + [rule via_pad]}]]
        }
    }
    note labels $labs
}

# body_draw: guard ring / isolated p-well, gnd column, body strap and pins.
proc dr::layout::body_draw {d p n pins} {
    foreach k [dict keys $p] {set $k [dict get $p $k]}
    set g [rule ring_gap]; set vp [rule via_pad]; set vb [rule via_big]
    # ring centre-line box around every diode
    set rx1 [expr {$xm1 - $g}]; set ry1 [expr {-$g}]
    set rx2 [expr {($n - 1) * $P + $xm2 + $dw + $g}]; set ry2 [expr {$dh + $g}]
    bx $rx1 $ry1 $rx2 $ry2
    sg13g2::subconn_guard_draw
    set fwd [expr {[dict get $d body] eq "forward"}]
    set out_x [expr {$rx1 - [rule ring_w] / 2.0}]
    if {$fwd} {
        set t [rule tub_ptap]
        bx [expr {$rx1 - $t}] [expr {$ry1 - $t}] [expr {$rx2 + $t}] [expr {$ry2 + $t}]
        sg13g2::deep_nwell_draw
        # widen nBuLay under the NWell ring: NWell AND nBuLay >= nmosi.d
        set gg [rule nbl_grow]
        rect dnwell [expr {$rx1 - $t - $gg}] [expr {$ry1 - $t - $gg}] [expr {$rx2 + $t + $gg}] [expr {$ry2 + $t + $gg}]
        set out_x [expr {$rx1 - $t - [rule nw_ring_out]}]
        # body strap: Metal1 from the p+ ring (bottom side) to the NWell ring
        set xb [expr {$rx1 + 0.5}]
        rect metal1 $xb [expr {$ry1 - $t - 0.03}] [expr {$xb + 0.3}] $ry1
        note strap [list $xb [expr {$ry1 - $t - 0.03}] [expr {$xb + 0.3}] $ry1]
        # vbody: via1..via2 on the NWell ring contact line, Metal3 pin below
        set yt [expr {$ry1 - $t - 0.03}]
        set xv [expr {$xb + 1.0}]
        rect metal1 $xv [expr {$yt - $vp / 2.0}] [expr {$xv + $vp}] [expr {$yt + $vp / 2.0}]
        stack $xv [expr {$yt - $vp / 2.0}] [expr {$xv + $vp}] [expr {$yt + $vp / 2.0}] 1 3
        set iv [expr {[lsearch $pins vbody] + 1}]
        pin vbody metal3 $iv $xv [expr {$yt - $vp / 2.0 - 1.0}] [expr {$xv + $vp}] [expr {$yt + $vp / 2.0}]
        set vbr [list $xv [expr {$yt - $vp / 2.0 - 1.0}] [expr {$xv + $vp}] [expr {$yt - $vp / 2.0 - 0.4}]]
    } else {
        set vbr {}
    }
    # gnd column (Metal5) left of everything: bus -> chain -> ring / sub tie
    set xg2 [expr {$out_x - [rule sub_gap]}]; set xg1 [expr {$xg2 - $vb}]
    set yc1 [expr {$ys1 + $vb / 2.0 - $vp / 2.0}]; set yc2 [expr {$yc1 + $vp}]
    rect metal5 $xg1 [expr {$ry1 - $vb / 2.0}] $xg2 [expr {$ygb + [rule bus_w]}]
    rect metal5 $xg1 $ygb 0 [expr {$ygb + [rule bus_w]}]
    stack $xg1 $yc1 $xg2 $yc2 3 5
    set e [rule via_m_ext]
    rect metal3 $xg1 [expr {$yc1 - $e}] 0 [expr {$yc2 + $e}]
    set ig [expr {[lsearch $pins gnd] + 1}]
    pin gnd metal3 $ig $xg1 $yc1 $xg2 $yc2
    stack $xg1 [expr {$ry1 - $vb / 2.0}] $xg2 [expr {$ry1 + $vb / 2.0}] 1 5
    if {!$fwd} {
        # the guard ring itself is gnd: Metal1 from the column to the ring
        rect metal1 $xg2 [expr {$ry1 - 0.08}] $rx1 [expr {$ry1 + 0.08}]
    } else {
        # substrate tie under the column
        set e [rule cnt_act_enc]
        rect psd [expr {$xg1 + 0.2 - $e}] [expr {$ry1 - 0.3 - $e}] [expr {$xg2 - 0.2 + $e}] [expr {$ry1 + 0.3 + $e}]
        rect psc [expr {$xg1 + 0.2}] [expr {$ry1 - 0.3}] [expr {$xg2 - 0.2}] [expr {$ry1 + 0.3}]
    }
    # rf and out pins on TopMetal1
    set tw [rule tm1_w]
    set ir [expr {[lsearch $pins rf] + 1}]
    pin rf metal6 $ir 0 $yrf $tw [expr {$yrf + $tw}]
    set io [expr {[lsearch $pins out] + 1}]
    set xo [expr {($n - 1) * $P + $xc2}]
    set yo [expr {$ys1 + $vb / 2.0}]
    pin out metal6 $io [expr {$xo - $tw / 2.0}] [expr {$yo - $tw / 2.0}] [expr {$xo + $tw / 2.0}] [expr {$yo + $tw / 2.0}]
    return [dict create xg1 $xg1 busr [expr {$n * $P}] vbr $vbr \
        rfr [list 0 $yrf $tw [expr {$yrf + $tw}]] \
        outr [list [expr {$xo - $tw / 2.0}] [expr {$yo - $tw / 2.0}] [expr {$xo + $tw / 2.0}] [expr {$yo + $tw / 2.0}]] \
        gndr [list $xg1 $yc1 $xg2 $yc2]]
}
