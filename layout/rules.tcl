# rules.tcl -- every layout rule value the DaisyRectifier drawing uses, in one
# dict.  Values in um (areas um^2), from the IHP SG13G2 rule deck
# (libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json); the rule
# ID is in the comment.  Where the value is a project choice above the rule
# minimum, the comment says "rule X min M; chosen ..." and why.

namespace eval dr::layout {
    variable R [dict create \
        grid        0.005 \
        m1_w        0.16 \
        m1_s        0.18 \
        mn_w        0.20 \
        mn_s        0.21 \
        via_pad     0.50 \
        via_big     1.00 \
        via_m_ext   0.05 \
        m5_wide_s   0.24 \
        m1_wide_s   0.22 \
        m5_huge_s   0.60 \
        m5_huge_w   10.0 \
        cap_slack   0.10 \
        cnt_act_enc 0.07 \
        nbl_grow    0.30 \
        act_s       0.21 \
        tm1_w       1.64 \
        tm1_s       1.64 \
        tv1_pad     1.00 \
        mim_s       0.60 \
        mim_tm1_s   0.60 \
        mim_m5_enc  0.60 \
        ring_w      0.30 \
        ring_gap    0.50 \
        nbl_enc_iso 1.24 \
        nw_iso_s    0.39 \
        nw_ring_w   0.79 \
        nw_ring_out 0.425 \
        tub_ptap    1.40 \
        sub_gap     0.60 \
        pin_w       0.60 \
        bus_w       1.00 \
    ]
    # grid        manufacturing grid (Magic internal unit 5 nm)
    # m1_w        M1.a  min Metal1 width 0.16
    # m1_s        M1.b  min Metal1 space 0.18
    # mn_w        M2.a..M5.a (Mn.a) min Metal2-5 width 0.20
    # mn_s        M2.b..M5.b (Mn.b) min Metal2-5 space 0.21
    # via_pad     V1.a..V4.a (Vn.a) 0.19 cut + Vn.c1 0.05 endcap each side = 0.29; chosen 0.50
    #             (Magic squares-grid centres one 0.19 cut, 0.155 enclosure each side)
    # via_big     two cuts per side (2 x 0.19 + Vn.b 0.22 + 2 x 0.2): current and via redundancy
    # via_m_ext  metal pad beyond a via contact area: Vn.c1 0.05 endcap (Magic asks V*.c1 - V*.c)
    # m5_wide_s  M5.e min space of Metal5 wider than 0.39 um with run length > 1 um: 0.24
    # m5_huge_s  M5.f min space of Metal5 wider than m5_huge_w 10 um, run length > 10 um: 0.60
    # m5_huge_w  M5.f width threshold 10 um
    # cap_slack  the cap_cmim generator can put its Metal5 plate up to 0.045 um off its
    #            FIXED_BBOX on odd sizes (seen at 3 x 3 um): added to every gap next to a plate
    # m1_wide_s  M1.e min space of Metal1 wider than 0.3 um, run length > 1 um: 0.22
    # cnt_act_enc Cnt.c min Activ enclosure of Cont 0.07
    # nbl_grow    nBuLay drawn this far outside the deep_nwell_draw box, so that the NWell
    #             ring (inner edge 0.365 inside the box) overlaps nBuLay by 0.665 >= nmosi.d 0.62;
    #             the ring's outer edge (0.425 outside) still covers the nBuLay edge
    # act_s       Act.b min Activ space 0.21 (device to device)
    # tm1_w       TM1.a min TopMetal1 width 1.64
    # tm1_s       TM1.b min TopMetal1 space 1.64
    # tv1_pad     TV1.a 0.42 cut + 2 x TV1.c 0.1 = 0.62 (Magic via5 width); chosen 1.00, one cut
    # mim_s       MIM.b min MIM space 0.60
    # mim_tm1_s   MIM.e min TopMetal1 space to MIM 0.60
    # mim_m5_enc  MIM.c min Metal5 enclosure of MIM 0.60 (cap_cmim generator plate)
    # ring_w      guard ring Activ width 0.30 (Act.a 0.15; psc 0.16 + Cnt.c 0.07 each side)
    # ring_gap    device cell edge to guard ring centre line; chosen 0.50 (pSD.j 0.30 to gate,
    #             pSD.d 0.18 to N+Activ, plus the 0.15 half ring)
    # nbl_enc_iso nmosi.b min nBuLay enclosure of Iso-PWell-Activ 1.24
    # nw_iso_s    nmosi.c min NWell space to Iso-PWell-Activ 0.39
    # nw_ring_w   NWell ring width drawn by sg13g2::deep_nwell_draw 0.79 (nmosi.d min 0.62)
    # nw_ring_out deep_nwell_draw grows the NWell ring 0.425 outside its box
    # tub_ptap    nBuLay edge to p-well tap ring centre: nmosi.b 1.24 + half ring 0.15 = 1.39 -> 1.40
    # sub_gap     NWell ring outer edge to the substrate tie: NW.f 0.24 min; chosen 0.60
    # pin_w       pin stub width on Metal3 (>= Mn.a 0.20)
    # bus_w       Metal5 gnd bus width (>= Mn.a 0.20); chosen 1.00 for low R
}

# dr::layout::m5_gap: Metal5 space [um] next to cap plates of size W x H [um]
# (M5.e for wide plates, M5.f for plates above 10 um), plus the plate slack.
proc dr::layout::m5_gap {w h} {
    set s [expr {max($w, $h) > [rule m5_huge_w] ? [rule m5_huge_s] : [rule m5_wide_s]}]
    return [expr {$s + [rule cap_slack]}]
}

# dr::layout::rule: the value of rule key K [um]; errors on an unknown key.
proc dr::layout::rule {k} {
    variable R
    if {![dict exists $R $k]} {error "layout rule '$k' not in layout/rules.tcl"}
    return [dict get $R $k]
}
