# faults.tcl -- the tap's planted layout faults (run in Magic by
# lib/fault_plant.tcl on a copy of the good variant's .mag files; GEO is the
# geometry notes build/<v>/geo.tcl).  The list and the check that must
# catch each is `layout_faults` in kind.tcl.

namespace eval dr::tap {}

# note: the geometry note KEY.
proc dr::tap::note {geo key} {
    if {![dict exists $geo $key]} {error "geometry note '$key' missing"}
    return [dict get $geo $key]
}

# plant_strap_open: erase the Metal1 body-bias strap (p-well ring -> vbody).
proc dr::tap::plant_strap_open {geo} {
    load [note $geo top_cell]
    lassign [note $geo strap] x1 y1 x2 y2
    dr::layout::set_box $x1 [expr {$y1 + 0.4}] $x2 [expr {$y2 - 0.4}]
    erase metal1
}

# plant_out_short: Metal5 from the out via stack up to the C2 bottom plate (gnd).
proc dr::tap::plant_out_short {geo} {
    load [note $geo stage_cell]
    lassign [note $geo out_m5] x1 y1 x2 y2
    lassign [note $geo c2_ll] cx cy
    dr::layout::set_box $x1 $y2 $x2 [expr {$cy + 1.0}]
    paint metal5
}

# plant_mim_close: C2 moved left until its MIM is closer to C1's than MIM.b.
proc dr::tap::plant_mim_close {geo} {
    load [note $geo stage_cell]
    select cell C2
    move w 1.0um
}

# plant_m2_width: M2 regenerated 0.2 um wider (same corner, same wiring).
proc dr::tap::plant_m2_width {geo} {
    load [note $geo stage_cell]
    select cell M2
    delete
    lassign [note $geo m2_ll] x y
    dr::layout::set_box $x [expr {$y - 0.1}] $x [expr {$y - 0.1}]
    magic::gencell sg13g2::sg13_lv_nmos M2 w [expr {[note $geo w] + 0.2}] l [note $geo l] nf 1 m 1 viagate 0 botc 0 guard 0
}

# plant_via_rf: via2 of the a node stack removed (C1 bottom plate cut off).
proc dr::tap::plant_via_rf {geo} {
    load [note $geo stage_cell]
    dr::layout::set_box {*}[note $geo a_via]
    erase via2
}
