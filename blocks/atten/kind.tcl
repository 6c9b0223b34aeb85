# kind.tcl -- block kind `atten`: the T attenuator of document 003 (Figure 12),
# eqs. (1) and (2), in rppd:
#   R3      = 2 Z0 10^(L/20) / (10^(L/10) - 1)                (1)
#   R1 = R2 = (10^(L/10) + 1) / (10^(L/10) - 1) Z0 - R3        (2)
# L is the loss in dB as a positive number (9 for the -9 dB pad).

namespace eval dr::atten {
    variable keys {
        atten_db {type real min 1.0 max 30.0 unit dB default 9.0 why "T attenuator loss (document 003: 9 dB)"}
        z0       {type real min 10.0 max 200.0 unit ohm default 50.0 why "reference impedance (brief: 50 ohm)"}
    }
    # rppd head resistance per head [ohm*m] (resistors_mod.lib rzspec) and the
    # width bias of the model [um] (weff = w + 6 nm)
    variable rz_spec 35e-6
    variable dw_um 0.006
    variable rppd_l 0.5        ;# um: body length, the kit minimum (Rppd.e / generator)
    variable rppd_grid 0.01    ;# um: Magic centres the body on the 5 nm grid, so W snaps to 10 nm
}

# values: dict {r1 r3} [ohm] for loss LDB [dB] and Z0 [ohm].
proc dr::atten::values {ldb z0} {
    set k  [expr {pow(10.0, $ldb / 10.0)}]
    set r3 [expr {2.0 * $z0 * pow(10.0, $ldb / 20.0) / ($k - 1.0)}]
    set r1 [expr {($k + 1.0) / ($k - 1.0) * $z0 - $r3}]
    return [dict create r1 $r1 r3 $r3]
}

# rppd_r: resistance [ohm] of one rppd body W x L [um] at sheet resistance RSH.
proc dr::atten::rppd_r {w l rsh} {
    variable rz_spec; variable dw_um
    return [expr {$rsh * $l / ($w + $dw_um) + 2.0 * $rz_spec / ($w * 1e-6)}]
}

# rppd_geometry: dict {w l r rsh} of the rppd body that gives R [ohm] at the
# kit's typical sheet resistance (bisection on W, snapped to the grid).
proc dr::atten::rppd_geometry {r} {
    variable rppd_l; variable rppd_grid
    set rsh [dr::kit::rsh_rppd res_typ]
    set lo 0.5; set hi 200.0
    if {[rppd_r $hi $rppd_l $rsh] > $r} {error "rppd: R = $r ohm needs W above $hi um at L = $rppd_l um"}
    for {set i 0} {$i < 60} {incr i} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[rppd_r $mid $rppd_l $rsh] > $r} {set lo $mid} else {set hi $mid}
    }
    set w [expr {round($hi / $rppd_grid) * $rppd_grid}]
    return [dict create w $w l $rppd_l r [rppd_r $w $rppd_l $rsh] rsh $rsh]
}

# describe: one line naming the circuit (netlist header).
proc dr::atten::describe {d} {
    return "DaisyRectifier [dict get $d atten_db] dB T attenuator, Z0 [dict get $d z0] ohm"
}

# pins: the two ports and ground.
proc dr::atten::pins {d} {
    return {{p1 inout signal left} {p2 inout signal right} {gnd inout ground bottom}}
}

# devices: R1 p1-t, R2 t-p2, R3 t-gnd, bodies on gnd.
proc dr::atten::devices {d} {
    set v [values [dict get $d atten_db] [dict get $d z0]]
    set g1 [rppd_geometry [dict get $v r1]]
    set g3 [rppd_geometry [dict get $v r3]]
    set p1 [list w [dict get $g1 w] l [dict get $g1 l]]
    set p3 [list w [dict get $g3 w] l [dict get $g3 l]]
    return [list [list R1 rppd {p1 t gnd} $p1] [list R2 rppd {t p2 gnd} $p1] [list R3 rppd {t gnd gnd} $p3]]
}

namespace eval dr::atten {
    # the behavioural model (blocks/atten/model/) and the planted fault of its
    # accuracy check (t_41 must see it fail): R3 at 0.6 of its value
    variable model_va daisy_att.va
    # planted fault (lib/fault_spec.tcl): R3 at twice its value fails the loss row
    variable spec_faults {
        r3_double {{XR3 w 0.5}} sparam loss
    }
    variable layout_faults {}
    variable model_planted {r3*=0.6}
}

source [file join [dr::kind::dir atten] spec.tcl]
