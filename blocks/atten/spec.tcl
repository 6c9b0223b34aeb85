# spec.tcl -- the T attenuator's specification (lib/spec.tcl explains the
# fields) and the measurement hook of the resistor-value row.

namespace eval dr::atten {
    # rows compared between the R+C and the C-only extraction (lib/rc_compare.tcl):
    # the loss, its flatness and the match
    variable rc_rows {loss flat match}
    variable cond [dict create band_hz {1e9 6e9} report_hz {1e9 2.4e9 6e9}]
    variable rows {
        loss {figure "Loss at 2.4 GHz, deviation from atten_db" unit dB kind max
              brief "9 dB (document 003, Figure 12)" limit 0.5
              reason "Project tolerance: the kit's rppd sheet resistance moves +-10 % at res_bcs/res_wcs and with temperature; 0.5 dB keeps a loopback gain reading within the brief's 0.5 dB gain-error budget once the pad is characterised."
              bench atten_tb_sparam from {sparam loss_err 1.0}}
        flat {figure "Loss flatness, max - min over 1 to 6 GHz" unit dB kind max
              brief "flat over 1-6 GHz (document 003, Figure 13)" limit 1.0
              reason "Project limit: document 003 shows the pad flat without a figure; 1 dB, the brief's detector flatness figure."
              bench atten_tb_sparam from {sparam flat 1.0}}
        match {figure "Input return loss into 50 ohm, worst over 1 to 6 GHz" unit dB kind min
              brief "matched to Z0 = 50 ohm" limit 20
              reason "Project limit: 20 dB return loss (|S11| <= 0.1, VSWR <= 1.22) keeps the loopback path's mismatch ripple below 0.1 dB."
              bench atten_tb_sparam from {sparam rl_min 1.0}}
        r_dev {figure "R1 = R2 and R3 drawn against eqs. (1), (2), largest deviation" unit % kind max
              brief "R1 = R2 = 23.8, R3 = 40.6 ohm" limit 0.5
              reason "Project limit: the rppd width snaps to 10 nm, so the drawn value can miss the equation by a fraction of a percent."
              bench "rppd model at res_typ"}
        area {figure "Area" unit um^2 kind max brief "<= 1500 um^2" limit 1500 reason "" bench layout from {layout area 1}}
    }
}

# spec: the hook lib/spec.tcl calls.
proc dr::atten::spec {d} {
    return [dict create rows $::dr::atten::rows scope {} none ""]
}

# spec_tables: the table docs/spec.md prints.
proc dr::atten::spec_tables {} {
    return [list "T attenuator (document 003)" [dict create kind atten atten_db 9.0 z0 50.0]]
}

# measure_r_dev: the largest deviation [%] of the drawn R1 and R3 (the rppd
# model's resistance of the drawn width at res_typ) from eqs. (1), (2).
proc dr::atten::measure_r_dev {d dir} {
    set want [values [dict get $d atten_db] [dict get $d z0]]
    set worst 0.0
    foreach k {r1 r3} {
        set g [rppd_geometry [dict get $want $k]]
        set dev [expr {100.0 * abs([dict get $g r] / [dict get $want $k] - 1.0)}]
        set worst [expr {max($worst, $dev)}]
    }
    return [dict create values [list layout $worst] corners {} note ""]
}
