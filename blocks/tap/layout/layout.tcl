# layout.tcl -- the tap's Magic drawing: its rule values, the leaf stage
# (stage.tcl) and the tiler that abuts N stages (tiler.tcl).  Sourced by
# lib/layout_build.tcl inside Magic; the hook is dr::tap::draw.

dr::layout::rules_add {
    via_pad    {value 0.50 why "Vn.a 0.19 cut + 2 x Vn.c1 0.05 = 0.29; chosen 0.50 (Magic centres one cut, 0.155 enclosure)"}
    via_big    {value 1.00 why "two cuts a side (2 x 0.19 + Vn.b 0.22 + 2 x 0.2): current and via redundancy"}
    cap_slack  {value 0.10 why "the cap_cmim generator puts its Metal5 plate up to 0.045 um off its FIXED_BBOX on odd sizes (3 x 3 um); added to every gap next to a plate"}
    nbl_grow   {value 0.30 why "nBuLay beyond the deep_nwell_draw box, so the NWell ring (inner edge 0.365 inside) overlaps nBuLay by 0.665 >= nmosi.d 0.62"}
    ring_w     {value 0.30 why "guard-ring Activ width (Act.a 0.15; psc 0.16 + Cnt.c 0.07 each side)"}
    ring_gap   {value 0.50 why "device cell edge to guard-ring centre line (pSD.j 0.30 to gate, pSD.d 0.18 to N+ Activ, plus the 0.15 half ring)"}
    tub_step   {value 0.05 why "the tub-to-ring distance nmosi.b + half ring is rounded up to this step"}
    nw_ring_out {value 0.425 why "sg13g2::deep_nwell_draw grows its NWell ring this far outside its box (generator geometry)"}
    sub_gap    {value 0.60 why "NWell ring outer edge to the substrate tie: NW.f 0.24 min; chosen 0.60"}
    bus_w      {value 1.00 why "Metal5 gnd bus width (>= Mn.a 0.20); chosen for low resistance"}
    bar_ovh    {value 0.10 why "Metal2 a/out bars reach this far beyond the S/D contact centre lines (covers the generator's contact column)"}
    bar_inset  {value 0.10 why "the a bar's half height is W/2 minus this, inside the device's S/D metal"}
    gate_reach {value 0.13 why "gate strap runs this far past the gate pad centre, onto its Metal1 (viagate 0)"}
    label_w    {value 0.20 why "net-label box of the internal nets (Mn.a 0.20)"}
    label_in   {value 0.30 why "o_k label this far inside the stage's right edge, on the Metal3 chain"}
    strap_dx   {value 0.50 why "body strap this far right of the guard ring's corner (clear of the ring contacts' end)"}
    strap_w    {value 0.30 why "Metal1 body strap width (>= M1.a 0.16)"}
    strap_reach {value 0.03 why "strap reaches this far past the tub line, into the NWell ring's Metal1"}
    vbody_dx   {value 1.00 why "vbody via stack this far right of the body strap (M1.b and Mn.b clear)"}
    pin_stub   {value 1.00 why "vbody pin Metal3 extends this far below the via stack"}
    pin_w      {value 0.60 why "pin stub height on Metal3 (>= Mn.a 0.20)"}
    tie_inset  {value 0.20 why "substrate-tie contact row inset from the gnd column's sides"}
    tie_h      {value 0.30 why "half height of the substrate-tie contact row"}
    pair_extra {value 0.50 why "extra distance between the two taps of a pair beyond TM1.b (both TopMetal1 pin rows clear)"}
}

foreach dr_tap_part {stage gate tiler row} {
    source [file join [dr::kind::dir tap] layout $dr_tap_part.tcl]
}
unset dr_tap_part

# draw: the hook lib/layout_build.tcl calls: the N-stage tap of D into the
# loaded cell CELL with pins PINS.
proc dr::tap::draw {d cell pins} {
    if {[dr::tap::replica $d]} {
        row_draw $d $cell [chains $d] $pins
        return
    }
    tap_cell $d [dict get $d name] $cell $pins
}
