# tiler.tcl -- the harvester's tiler with shared hold-capacitor plates.
# Where C2 is the taller cap, every C2 plate also runs into the gnd bus, so
# all hold capacitors sit on one Metal5 shape (bus_on_plates).
# Stages come in pairs: stage k (odd) as drawn, stage k+1 mirrored left to
# right (Magic `sideways`), so C2_k and C2_k+1 face each other.  Both bottom
# plates are gnd (Metal5), so the two plates are painted into one Metal5
# plate; the two MIMs then sit as close as their top plates allow (TM1.b
# between the TopMetal1 plates, MIM.b between the MIMs) instead of two Metal5
# enclosures (Mim.c) plus the Metal5 space (Mn.e) of two separate plates.
# LVS still sees one cap_cmim per MIM, each with its own W and L.
#
# The leaf is the tap's stage (blocks/tap/layout/stage.tcl) without its
# Metal3 chain stubs (an abutting chain would short out_k and out_k+1 at the
# pair's middle); the tiler routes out_k -> lo_k+1 itself:
#   into a mirrored stage:  Metal3 down from out_k's via stack to a lane below
#                           the out stacks, across, up onto M1_k+1's drain
#   into a normal stage:    Metal4 along the chain band (clear of the
#                           mirrored stage's Metal3 landing)
# Guard ring, gnd column, buses and pins as the tap's tiler (its procs).

namespace eval dr::harvest {}

# tm1_inset: TopMetal1 plate edge to cell edge [um] of cap cell CAP (the
# generator's geometry, read from the cell).
proc dr::harvest::tm1_inset {cap edit} {
    load $cap
    select top cell
    lassign [select bbox] x1
    select area metal6
    lassign [select bbox] t1
    select clear
    load $edit
    return [expr {$t1 - $x1}]
}

# pair_gap: Metal5 space [um] between the two C2 cells of a pair (0 or more;
# painted over): top plates TM1.b apart, MIMs MIM.b apart, plus the slack.
proc dr::harvest::pair_gap {ins} {
    set R dr::layout::rule
    set enc [$R mim_m5_enc]
    set g [expr {max([$R tm1_s] - 2.0 * $ins, [dr::kit::drc Mim_b] - 2.0 * $enc, 0.0)}]
    return [expr {$g + [$R cap_slack]}]
}

# origins: {x flip} of every stage (top-cell um) from plan P and pair gap
# GP.  Pairs from the left; the output stage N is never the mirrored one:
# mirrored, its C1 would sit right of its C2 and the rf bus would pass the
# output's hold plate (extracted harvest4: 0.75 fF rf -> out, +14 mV of
# output ripple, 71 instead of 56 mV), so for even N the last two stages
# stay unpaired.
proc dr::harvest::origins {p n gp} {
    set P [dict get $p P]
    set gap [expr {$P - [dict get $p cx2] - [dict get $p c2w]}]
    set l {}; set x 0.0; set prev 0
    for {set k 1} {$k <= $n} {incr k} {
        set flip [expr {!$prev && $k % 2 == 0 && $k < $n}]
        set pairs [expr {$k % 2 == 1 && $k + 1 < $n}]
        lappend l [list $x $flip]
        set x [expr {$x + ($flip ? $P + $gap : ($pairs ? $P - 2.0 * $gap + $gp : $P))}]
        set prev $flip
    }
    return $l
}

# xmap: local x of a stage at {X0 FLIP} in top-cell coordinates.
proc dr::harvest::xmap {o P x} {
    lassign $o x0 f
    return [expr {$f ? $x0 + $P - $x : $x0 + $x}]
}

# xspan: the local x span X1..X2 in top-cell coordinates, ordered.
proc dr::harvest::xspan {o P x1 x2} {
    set a [xmap $o $P $x1]; set b [xmap $o $P $x2]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

# shared_cell: draws the N-stage harvester of D into cell NAME with PINS.
proc dr::harvest::shared_cell {d v name pins} {
    set stage ${v}_stage
    load $stage
    set g [dr::tap::stage_geometry $d $v $stage]
    set p [bus_on_plates [dr::tap::stage_plan $d $g [expr {[dict get $g ny] + [dr::tap::ring_room $d]}]] $g]
    dict set p c2w [dict get $g c2x]
    dr::tap::stage_draw_devices $d $v $p
    dr::tap::stage_draw_gates $p $g
    dr::tap::stage_draw_a $p
    dr::tap::stage_draw_out $p $g
    dr::tap::stage_draw_buses $p $g
    set gp [pair_gap [tm1_inset ${v}_c2 $stage]]
    set n [dict get $d stages]
    set os [origins $p $n $gp]
    load $name
    dr::layout::note top_cell $name
    set k 0
    foreach o $os {
        incr k
        dr::layout::place $stage [lindex $o 0] 0 S$k
        if {[lindex $o 1]} {sideways; dr::layout::inst_move S$k [lindex $o 0] 0}
    }
    dr::layout::note pair_gap $gp
    share_plates $p $g $os
    chain_routes $p $os
    set xend [bus_fill $p $g $os]
    return [dr::harvest::frame $d $p $g $os $pins $xend]
}

# bus_on_plates: plan P with the gnd bus (Metal5) laid on the top edge of
# the C2 plates when C2 is the taller cap by at least the Metal5 gap: the
# hold plates and the bus are then one Metal5 shape on gnd, and the gap
# the tap's plan keeps between cap row and bus goes (the C1 plates, on
# node a, stay a gap or more below the bus).
proc dr::harvest::bus_on_plates {p g} {
    set R dr::layout::rule
    set yc [dict get $p yc]
    set top1 [expr {$yc + [dict get $g c1y]}]; set top2 [expr {$yc + [dict get $g c2y]}]
    set gap [dr::tap::m5_gap [dict get $g c1x] [dict get $g c1y]]
    if {$top2 - $top1 < $gap} {return $p}
    dict set p ygb $top2
    dict set p yrf [expr {$top2 + [$R bus_w] + [$R mn_s]}]
    dict set p ytop [expr {[dict get $p yrf] + [$R tm1_w]}]
    dr::layout::note bus_on_plates 1
    return $p
}

# share_plates: one Metal5 plate under each pair's two C2 MIMs, joined
# with their gnd tabs up to the bus.
proc dr::harvest::share_plates {p g os} {
    set P [dict get $p P]; set yc [dict get $p yc]
    set cx2 [dict get $p cx2]; set c2w [dict get $p c2w]
    for {set k 1} {$k < [llength $os]} {incr k} {
        if {![lindex $os $k 1]} continue
        set a [lindex [xspan [lindex $os $k-1] $P $cx2 [expr {$cx2 + $c2w}]] 1]
        set b [lindex [xspan [lindex $os $k] $P $cx2 [expr {$cx2 + $c2w}]] 0]
        dr::layout::rect metal5 $a $yc $b [dict get $p ygb]
    }
}

# lane_y: {y1 y2} [um] of the Metal3 lane below the out via stacks (over
# the guard ring's Metal1; clear of every other Metal3 of the stage): the
# wide-metal space Mn.e, as lane and stack are both wider than Mn.e_w and
# run along each other for a whole stack width.
proc dr::harvest::lane_y {p} {
    set R dr::layout::rule
    set y2 [expr {[dict get $p ys1] - [$R via_m_ext] - [$R mn_wide_s]}]
    return [list [expr {$y2 - [$R via_pad]}] $y2]
}

# chain_routes: lo_1 to the gnd column's stub, and out_k-1 -> lo_k of every
# stage k > 1 (Metal3 lane into a mirrored stage, Metal4 from a mirrored
# into a normal one, the tap's Metal3 stub between two normal ones).
proc dr::harvest::chain_routes {p os} {
    set R dr::layout::rule
    set P [dict get $p P]; set e [$R via_m_ext]; set vp [$R via_pad]; set vb [$R via_big]
    lassign [dr::tap::chain_y $p] yc1 yc2
    lassign [lane_y $p] yl1 yl2
    set xr [expr {[dict get $p xD1] + [$R bar_ovh]}]
    set xc2 [dict get $p xc2]; set ys1 [dict get $p ys1]
    # stage 1: lo = gnd, Metal3 stub to the left edge (the gnd column's stub)
    dr::layout::stack [expr {$xr - $vp}] $yc1 $xr $yc2 2 3
    dr::layout::rect metal3 0 [expr {$yc1 - $e}] [expr {$xr + $e}] [expr {$yc2 + $e}]
    for {set k 1} {$k < [llength $os]} {incr k} {
        set prev [lindex $os $k-1]; set o [lindex $os $k]
        lassign [xspan $prev $P [expr {$xc2 - $vb / 2.0}] [expr {$xc2 + $vb / 2.0}]] ox1 ox2
        lassign [xspan $o $P [expr {$xr - $vp}] $xr] lx1 lx2
        if {![lindex $prev 1] && ![lindex $o 1]} {
            # normal -> normal: the tap's Metal3 chain stub along the chain band
            dr::layout::stack $lx1 $yc1 $lx2 $yc2 2 3
            dr::layout::rect metal3 [expr {$ox1 - $e}] [expr {$yc1 - $e}] [expr {$lx2 + $e}] [expr {$yc2 + $e}]
        } elseif {[lindex $o 1]} {
            dr::layout::stack $lx1 $yc1 $lx2 $yc2 2 3
            dr::layout::rect metal3 [expr {$ox1 - $e}] $yl1 [expr {$ox2 + $e}] [expr {$ys1 + $vb}]
            dr::layout::rect metal3 [expr {$ox1 - $e}] $yl1 [expr {$lx2 + $e}] $yl2
            dr::layout::rect metal3 [expr {$lx1 - $e}] $yl1 [expr {$lx2 + $e}] [expr {$yc2 + $e}]
        } else {
            dr::layout::stack $lx1 $yc1 $lx2 $yc2 2 4
            dr::layout::rect metal4 [expr {$ox1 - $e}] [expr {$yc1 - $e}] [expr {$lx2 + $e}] [expr {$yc2 + $e}]
        }
    }
}

# bus_fill: the gnd bus (Metal5) along every stage and the rf bus
# (TopMetal1) up to the last C1's tab; returns the right edge [um].
proc dr::harvest::bus_fill {p g os} {
    set R dr::layout::rule
    set P [dict get $p P]; set tw [$R tm1_w]
    set last [lindex $os end]
    set xend [lindex [xspan $last $P 0 $P] 1]
    set ygb [dict get $p ygb]; set yrf [dict get $p yrf]
    dr::layout::rect metal5 0 $ygb $xend [expr {$ygb + [$R bus_w]}]
    set rend [lindex [xspan $last $P 0 [expr {max([dict get $g c1x], $tw)}]] 1]
    dr::layout::rect metal6 0 $yrf $rend [expr {$yrf + $tw}]
    return $xend
}

# frame: guard ring (and tub), gnd column and the pins, from the tap's
# procs; returns the geometry dict.
proc dr::harvest::frame {d p g os pins xend} {
    set R dr::layout::rule
    set P [dict get $p P]; set gg [$R ring_gap]
    set xs {}
    foreach o $os {lappend xs {*}[xspan $o $P [dict get $p xm1] [expr {[dict get $p xm2] + [dict get $p dw]}]]}
    set ring [list [expr {[tcl::mathfunc::min {*}$xs] - $gg}] [expr {-$gg}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $gg}] [expr {[dict get $p dh] + $gg}]]
    set geo [dr::tap::body_draw $d $ring $pins]
    set geo [dict merge $geo [dr::tap::gnd_column $d $p $ring [dict get $geo out_x] $pins]]
    set tw [$R tm1_w]; set yrf [dict get $p yrf]
    dr::layout::pin rf metal6 [expr {[lsearch $pins rf] + 1}] 0 $yrf $tw [expr {$yrf + $tw}]
    set xo [xmap [lindex $os end] $P [dict get $p xc2]]
    set yo [expr {[dict get $p ys1] + [$R via_big] / 2.0}]
    dr::layout::pin out metal6 [expr {[lsearch $pins out] + 1}] [expr {$xo - $tw / 2.0}] [expr {$yo - $tw / 2.0}] \
        [expr {$xo + $tw / 2.0}] [expr {$yo + $tw / 2.0}]
    return [dict merge $geo [dict create N [llength $os] xend $xend]]
}
