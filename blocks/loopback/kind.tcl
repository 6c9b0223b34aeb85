# kind.tcl -- block kind `loopback`: the loopback path of document 003
# (Figure 12) as the brief's options allow: switch + -9 dB T pad + switch,
# laid out whole as one cell.  The switches are the kind rfsw's (same keys),
# the pad the kind atten's (eqs. 1-2):
#   switch a: p1 = in,  p2 = na      (shunt device on the pad side)
#   pad:      p1 = na,  p2 = nb      (R1, R2 series, R3 to gnd)
#   switch b: p1 = out, p2 = nb      (mirrored: its shunt also on the pad side)
# ctl / ctlb drive both switches: on = loopback path through, off = both
# switches isolating and both pad-side nodes shunted to gnd, so in and out
# see only the series devices' off capacitance.

dr::kind::load rfsw

namespace eval dr::loopback {
    variable keys [dict merge $::dr::rfsw::keys {
        atten_db {type real min 1.0 max 30.0 unit dB default 9.0 why "T pad loss (document 003: 9 dB)"}
    }]
}

# check: the switch keys' own check (whole fingers).
proc dr::loopback::check {file d} {
    dr::rfsw::check $file $d
}

# switch_dict / pad_dict: the dicts of the kinds rfsw and atten that the
# loopback D is made of.
proc dr::loopback::switch_dict {d} {
    set s [dict create kind rfsw name [dict get $d name]_sw]
    foreach k [dict keys $::dr::rfsw::keys] {dict set s $k [dict get $d $k]}
    return $s
}
proc dr::loopback::pad_dict {d} {
    return [dict create kind atten name [dict get $d name]_pad atten_db [dict get $d atten_db] z0 [dict get $d z0]]
}

# describe: one line naming the circuit (netlist header).
proc dr::loopback::describe {d} {
    return "DaisyRectifier loopback path: switch, [dict get $d atten_db] dB T pad, switch (sg13_hv_nmos W [dict get $d w_series] / [dict get $d w_shunt] um)"
}

# pins: the two ends of the path, the control and its complement, ground.
proc dr::loopback::pins {d} {
    return {{in inout signal left} {out inout signal right} {ctl input signal top} {ctlb input signal top} {gnd inout ground bottom}}
}

# devices: switch a, the pad (its records with suffix _p and nets na, nb,
# t_p), switch b.
proc dr::loopback::devices {d} {
    set sw [switch_dict $d]
    set pad {}
    foreach r [dr::atten::devices [pad_dict $d]] {
        lassign $r name model nodes par
        set nodes [lmap n $nodes {dict get {p1 na p2 nb t t_p gnd gnd} $n}]
        lappend pad [list ${name}_p $model $nodes $par]
    }
    return [concat [dr::rfsw::switch_devices $sw _a in na] $pad [dr::rfsw::switch_devices $sw _b out nb]]
}

namespace eval dr::loopback {
    variable corner_libs $::dr::rfsw::corner_libs
    variable model_va daisy_rfsw.va
    # planted faults (lib/fault_spec.tcl): name {edits} benches row that must FAIL
    variable spec_faults {
        pad_r3_double {{XR3_p w 0.5}}   sparam loss_err
        shunts_gone   {{XMH_a drop} {XMH_b drop}} sparam iso24
    }
    variable layout_faults {}
    variable model_planted {r3*=0.6}
}

source [file join [dr::kind::dir loopback] spec.tcl]
