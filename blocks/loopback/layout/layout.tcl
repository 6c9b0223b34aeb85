# layout.tcl -- Magic drawing of the loopback path, one cell: switch a, the
# T pad, switch b mirrored, drawn by the rfsw and atten layout procs into
# subcells and placed side by side (signal left to right):
#
#   ctl  ==========================================================  ctl
#   ctlb ==========================================================  ctlb
#   in -[ switch a ]- na -[ R1 t R2 ]- nb -[ switch b (mirrored) ]- out
#                            [ R3 ]
#   gnd ===========================================================  gnd
#
# The switches' control stubs and gnd buses end on their pad-side edges;
# Metal2 runs join them across the pad; the pad's gnd bus drops to the
# common gnd bus.  Hook: dr::loopback::draw; gds_post adds EXTBlock.

dr::kind::source_part rfsw layout/layout.tcl

dr::layout::rules_add {
    lb_overlap  {value 0.50 why "the pad's port stubs overlap the switches' p2 buses by this much (no butt joint)"}
    lb_ctl_hw   {value 0.18 why "half height of the control runs (the switch's control stub, Mn.a 0.20)"}
    lb_gnd_w    {value 1.00 why "width of the Metal2 strap from the pad's gnd bus to the common gnd bus"}
}

# sub_switch: the switch of D drawn into cell NAME; returns its points
# (p1 p2 ctl ctlb gnd bbox) in the cell's coordinates.
proc dr::loopback::sub_switch {d name} {
    load $name
    set pts [dr::rfsw::switch_into [switch_dict $d] ""]
    dr::rfsw::pins_at {} $pts
    return $pts
}

# sub_pad: the T pad of D drawn into cell NAME (the attenuator's procs);
# returns dict p1 p2 (port stub ends {x y}) and gnd {y1 y2 x1}.
proc dr::loopback::sub_pad {d name} {
    load $name
    set R dr::layout::rule
    set g [dr::atten::place_resistors [pad_dict $d]]
    dr::atten::route_signal $g
    lassign [dr::atten::route_gnd $g] by1 by2
    set pl [$R port_len]
    return [dict create p1 [list [expr {-$pl}] [dict get $g cy]] \
        p2 [list [expr {[dict get $g xr] + $pl}] [dict get $g cy]] gnd [list $by1 $by2 [expr {-$pl}]]]
}

# place_at: instance ID of cell NAME (cell bbox CB {x1 y1 x2 y2}) placed
# so that its point P {x y} (cell coordinates) lands at X Y; FLIP 1 mirrors
# it left-right.  Returns the shift {dx dy} of the unmirrored cell points.
proc dr::loopback::place_at {name id cb p x y flip} {
    lassign $cb cx1 cy1 cx2 cy2
    # drop it far away first: Magic will not put a use onto an identical one
    dr::layout::set_box $cx1 [expr {$cy1 + 1000}] $cx1 [expr {$cy1 + 1000}]
    getcell $name
    identify $id
    select cell $id
    if {$flip} {sideways}
    select cell $id
    lassign [select bbox] bx1 by1
    lassign $p px py
    set ix [expr {$flip ? $bx1 + ($cx2 - $px) : $bx1 + ($px - $cx1)}]
    set iy [expr {$by1 + ($py - $cy1)}]
    move [dr::layout::snap [expr {$x - $ix}]]um [dr::layout::snap [expr {$y - $iy}]]um
    select clear
    return [list [expr {$x - $ix + $bx1 - $cx1}] [expr {$y - $iy + $by1 - $cy1}]]
}

# draw: the hook lib/layout_build.tcl calls.
proc dr::loopback::draw {d cell pins} {
    set R dr::layout::rule
    set sw [sub_switch $d ${cell}_sw]
    set pad [sub_pad $d ${cell}_pad]
    load ${cell}_sw; select top cell; set swbb [select bbox]
    load ${cell}_pad; select top cell; set padbb [select bbox]
    # the subcells' port points, for the model fit's extraction of each part
    dr::layout::note sw_cell ${cell}_sw
    dr::layout::note sw_pts [concat {*}[lmap k {p1 p2 ctl ctlb gnd} {list $k [dict get $sw $k]}]]
    dr::layout::note pad_cell ${cell}_pad
    lassign [dict get $pad p1] x1 y1; lassign [dict get $pad p2] x2 y2
    set in [$R sw_pin_in]
    dr::layout::note pad_pts [dict create p1 [list [expr {$x1 + $in}] $y1] p2 [list [expr {$x2 - $in}] $y2] \
        gnd [list [expr {[lindex [dict get $pad gnd] 2] + 0.3}] [expr {([lindex [dict get $pad gnd] 0] + [lindex [dict get $pad gnd] 1]) / 2.0}]]]
    load $cell
    set ov [$R lb_overlap]
    # switch a at the origin; the pad's p1 stub end ov inside a's p2 end
    lassign [dict get $sw p2] ax ay
    place_at ${cell}_sw swa $swbb [list 0 0] 0 0 0
    set ax [expr {[lindex [dict get $sw bbox] 2]}]
    set y2 [lindex [dict get $sw p2] 1]
    lassign [place_at ${cell}_pad pad $padbb [dict get $pad p1] [expr {$ax - $ov}] $y2 0] pdx pdy
    set bx [expr {[lindex [dict get $pad p2] 0] + $pdx - $ov}]
    # switch b mirrored: its p2 (right) edge lands on the pad's p2 stub end
    set swr [lindex [dict get $sw bbox] 2]
    lassign [place_at ${cell}_sw swb $swbb [list $swr $y2] $bx $y2 1] bdx bdy
    # the right end of switch b (its p1 edge): the mirror of a's left edge
    set xl [lindex [dict get $sw bbox] 0]
    set xend [expr {$bx + ($swr - $xl)}]
    # control runs and the gnd bus across the pad
    foreach k {ctl ctlb} {
        set y [lindex [dict get $sw $k] 1]
        set hw [$R lb_ctl_hw]
        dr::rfsw::sw_paint [expr {$ax - 0.5}] [expr {$y - $hw}] [expr {$bx + 0.5}] [expr {$y + $hw}] metal2
    }
    set gy [lindex [dict get $sw gnd] 1]
    set gw [$R sw_bus_w]
    dr::rfsw::sw_paint [expr {$ax - 0.5}] [expr {$gy - $gw / 2.0}] [expr {$bx + 0.5}] [expr {$gy + $gw / 2.0}] metal2
    lassign [dict get $pad gnd] py1 py2 px1
    set sx [expr {$px1 + $pdx + 0.3}]
    dr::rfsw::sw_paint $sx [expr {$gy - $gw / 2.0}] [expr {$sx + [$R lb_gnd_w]}] [expr {$py2 + $pdy}] metal2
    set pts [dict create in [dict get $sw p1] out [list [expr {$xend - [$R sw_pin_in]}] [lindex [dict get $sw p1] 1]] \
        ctl [list [expr {($ax + $bx) / 2.0}] [lindex [dict get $sw ctl] 1]] \
        ctlb [list [expr {($ax + $bx) / 2.0}] [lindex [dict get $sw ctlb] 1]] \
        gnd [list [expr {($ax + $bx) / 2.0}] $gy]]
    # the in / out labels need Metal2 of the top cell under them
    foreach k {in out} {
        lassign [dict get $pts $k] x y
        dr::rfsw::sw_paint [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] metal2
    }
    dr::rfsw::pins_at $pins $pts
}

# gds_post: EXTBlock over every rppd (switch gate resistors and the pad).
proc dr::loopback::gds_post {d gds} {
    return [dr::atten::gds_post $d $gds]
}
