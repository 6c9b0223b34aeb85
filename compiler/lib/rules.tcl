# rules.tcl -- every limit the compiler checks, in one place.
# Kit limits come from the IHP SG13G2 device generators and rule deck;
# project limits come from docs/spec.md.  Drawing code reads these, never literals.

namespace eval dr::rules {
    # key -> {min max unit source}
    variable range [dict create \
        stages  {1 4 "" "project: 1..4 stages (brief)"} \
        w       {0.15 20.0 um "sg13_lv_nmos wmin 0.15 um (kit generator); 20 um project cap"} \
        l       {0.13 2.0 um "sg13_lv_nmos lmin 0.13 um (kit generator); 2 um project cap"} \
        nf      {1 8 "" "fingers per diode"} \
        c1_w    {2.0 30.0 um "cap_cmim generator wmin 2 um / wmax 30 um (deck MIM.a 1.14 um)"} \
        c1_l    {2.0 30.0 um "cap_cmim generator lmin 2 um / lmax 30 um"} \
        c2_w    {2.0 30.0 um "cap_cmim generator wmin 2 um / wmax 30 um"} \
        c2_l    {2.0 30.0 um "cap_cmim generator lmin 2 um / lmax 30 um"} \
        vbody   {0.0 0.7 V "forward body bias; above 0.7 V the junction current runs away"} \
        pair    {0 1 "" "boolean"} \
        attenuator {0 1 "" "boolean"}]

    # enumerated keys -> allowed values
    variable enums [dict create body {tied forward}]

    # every key a variant may carry, and which are required
    variable required {name stages w l c1_w c1_l c2_w c2_l body}
    variable defaults [dict create nf 1 vbody 0.6 pair 0 attenuator 0 \
        atten_db 9.0 z0 50.0]

    # attenuator: loss and reference impedance (document 003, eqs. 1-2)
    variable atten_range [dict create atten_db {1.0 30.0 dB "T attenuator loss"} \
        z0 {10.0 200.0 ohm "reference impedance"}]

    # kit device parameters that the hand analysis needs (read, not retyped,
    # where the model files carry them: see dr::kit)
    variable cmim_fringe_fF_per_um 0.04  ;# cap_cmim CJSW = 40e-18 F/m (capacitors_mod.lib)
}

# Area model of the hand analysis (sizing/size.tcl), um.  Deck rules cited;
# the overheads are estimates that docs/sizing.md compares with the drawn GDS.
namespace eval dr::rules {
    variable area_model [dict create \
        mim_m5_enc   0.60 \
        mim_space    0.60 \
        mos_sd       0.50 \
        mos_gap      1.00 \
        tub_ring     3.00 \
        guard_ring   1.20 \
        route        2.00 ]
    # mim_m5_enc  MIM.c  Metal5 enclosure of MIM 0.60
    # mim_space   MIM.b  MIM space 0.60 (Metal5 plates of two caps: same figure kept)
    # mos_sd      source/drain diffusion with contact, each side of the gate (estimate)
    # mos_gap     between the two diodes and to the caps (estimate)
    # tub_ring    nBuLay + nwell ring + spacing, each side, forward mode (estimate)
    # guard_ring  ptap guard, each side, tied mode (estimate)
    # route       pin and strap routing allowance, one side (estimate)
}
