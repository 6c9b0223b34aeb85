# atten.tcl -- the -9 dB T attenuator of document 003, eqs. (1) and (2).
#   R3      = 2 Z0 10^(L/20) / (10^(L/10) - 1)                (1)
#   R1 = R2 = (10^(L/10) + 1) / (10^(L/10) - 1) Z0 - R3        (2)
# L is the loss in dB as a positive number (9 for the -9 dB pad).

namespace eval dr::atten {}

# values: returns dict {r1 r3} in ohm for loss LDB [dB] and Z0 [ohm].
proc dr::atten::values {ldb z0} {
    set k  [expr {pow(10.0, $ldb / 10.0)}]
    set r3 [expr {2.0 * $z0 * pow(10.0, $ldb / 20.0) / ($k - 1.0)}]
    set r1 [expr {($k + 1.0) / ($k - 1.0) * $z0 - $r3}]
    return [dict create r1 $r1 r3 $r3]
}

# rppd_r: resistance [ohm] of one rppd body W x L [um], from the kit's sheet
# resistance and the model's head resistance (resistors_mod.lib: weff = w+6 nm,
# rz = rzspec/w with rzspec = 35e-6 ohm*m at each of the two heads).
proc dr::atten::rppd_r {w l rsh} {
    return [expr {$rsh * $l / ($w + 0.006) + 2.0 * 35e-6 / ($w * 1e-6)}]
}

# rppd_geometry: width W [um] of an rppd of length L [um] (default the kit
# minimum 0.5 um) that gives R [ohm], using the kit's rsh_rppd read from
# cornerRES.lib.  W snapped to 10 nm: Magic centres the rppd body on the 5 nm grid, so an odd 5 nm width cannot be drawn.  Returns dict {w l r rsh}.
proc dr::atten::rppd_geometry {r {l 0.5} {corner res_typ}} {
    set rsh [dr::kit::rsh_rppd $corner]
    set lo 0.5; set hi 200.0
    if {[rppd_r $hi $l $rsh] > $r} {error "rppd: R = $r ohm needs W above $hi um at L = $l um"}
    for {set i 0} {$i < 60} {incr i} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[rppd_r $mid $l $rsh] > $r} {set lo $mid} else {set hi $mid}
    }
    set w [expr {round($hi / 0.01) * 0.01}]
    return [dict create w $w l $l r [rppd_r $w $l $rsh] rsh $rsh]
}
