# kind.tcl -- block kind `harvest`: the charge-pump voltage doubler of
# "Embedded Built-In-Test Detection Circuit for Radio Frequency Systems and
# Circuits" (Fig. 2) as a small energy-harvesting rectifier, N = 1..4
# stages, judged on output power into a stated load (blocks/harvest/spec.tcl).
# The circuit is the tap's (blocks/tap/kind.tcl): the same stage records
# (dr::tap::stage_devices), keys, capacitor helpers and stage model; what
# differs is the sizing (for output power, docs/sizing/harvest.md), the spec,
# the benches (load line, efficiency, input impedance) and the tiler, which
# mirrors every second stage so that neighbouring hold capacitors C2_k,
# C2_k+1 (both bottom plates on gnd) sit on one Metal5 plate.
#
# Stage k (1..N):  C1_k rf -> a_k;  M1_k d=g=lo_k, s=a_k;  M2_k d=g=a_k,
# s=out_k;  C2_k out_k -> gnd (top plate TopMetal1 on out_k, bottom plate
# Metal5 on gnd).  lo_1 = gnd, lo_k = out_(k-1); out_N is the pin `out`.

dr::kind::load tap

namespace eval dr::harvest {
    # the tap's key table; body tied is the harvester's choice (spec reason
    # `body`), forward stays a legal dict for the comparison in the sizing
    # (without the detector's replica and bias-current keys: the harvester's
    # body is tied or held at a voltage)
    variable keys [dict merge [dict remove $::dr::tap::keys replica ibody bias iref cc_w cd_w rg_l] {
        body   {type enum values {tied forward}
                why "diode body: substrate (tied) or isolated p-well at a voltage (forward)"}
        share {type enum values {yes no} default yes
               why "yes: mirrored stage pairs put C2_k and C2_k+1 on one Metal5 plate (gnd); no: the tap's tiler (for the area comparison)"}
    }]
    variable alternatives $::dr::tap::alternatives
    # the stage model and its planted fault are the tap's (blocks/tap/model/)
    variable model_va      $::dr::tap::model_va
    variable model_planted $::dr::tap::model_planted
    # planted netlist faults (lib/fault_spec.tcl): name {edits} benches row
    #   diode_rev: stage 1's rectifying diode M2_1 reversed (drain and source
    #   swapped, gate on the new drain: it conducts from out into a_1); the
    #   fault variant is harvest1 (the kind's first size)
    variable spec_faults {
        diode_rev {{XM2_1 nodes {a1 a1 out gnd} {out out a1 gnd}}} {load} vout
    }
    # planted layout faults (verify/faults.sh): the hold capacitor removed;
    # LVS must reject it and the extracted cell must fail `ripple`
    variable layout_faults {
        c2_gone lvs ripple
    }
    # the layout docs/area.md compares the drawn one with (lib/daisy.tcl alt)
    variable area_alt {share no}
    # the benches the spec check of a planted layout fault runs
    variable fault_benches {load}
}

proc dr::harvest::resolve {d} {return [dr::tap::resolve $d]}
proc dr::harvest::pins {d}    {return [dr::tap::pins $d]}

# describe: one line naming the circuit (netlist header).
proc dr::harvest::describe {d} {
    return "DaisyRectifier [dict get $d stages]-stage harvesting rectifier, body [dict get $d body], C1 [dict get $d c1] fF, C2 [dict get $d c2] fF"
}

# devices: the tap's stage records (one circuit, two uses).
proc dr::harvest::devices {d} {
    return [dr::tap::stage_devices $d]
}

source [file join [dr::kind::dir harvest] spec.tcl]
