# datasheet.tcl -- the T attenuator's datasheet sections and plots.

namespace eval dr::atten {
    namespace path ::dr::json
}

# datasheet_sections: resistors against the equations, loss per corner.
proc dr::atten::datasheet_sections {d dir} {
    return [list [ds_resistors $d] [ds_loss $dir]]
}

# ds_resistors: eqs. (1), (2) and the drawn rppd bodies.
proc dr::atten::ds_resistors {d} {
    set want [values [dict get $d atten_db] [dict get $d z0]]
    set t "## Resistors\n\nDocument 003 eqs. (1), (2) for L = [dict get $d atten_db] dB, Z0 = [dict get $d z0] ohm; each resistor one rppd body,\n"
    append t "W from the kit's sheet resistance ([dr::kit::rsh_rppd] ohm/sq at res_typ) and head resistance.\n\n"
    append t [dr::ds::row {R {Equation [ohm]} {W x L [um]} {Drawn [ohm]} {Deviation [%]}}] [dr::ds::row {--- --- --- --- ---}]
    foreach {name k} {R1 r1 R2 r1 R3 r3} {
        set g [rppd_geometry [dict get $want $k]]
        append t [dr::ds::row [list $name [format %.2f [dict get $want $k]] "[dict get $g w] x [dict get $g l]" \
            [format %.2f [dict get $g r]] [format %.3f [expr {100.0 * ([dict get $g r] / [dict get $want $k] - 1.0)}]]]]
    }
    return "$t\n"
}

# ds_loss: insertion loss at 1, 2.4, 6 GHz, flatness and return loss per corner.
proc dr::atten::ds_loss {dir} {
    set dat [dr::bench::read_dat $dir sparam]
    set t "## Loss over corners and temperature\n\n"
    append t [dr::ds::row {Corner {IL 1 GHz [dB]} {IL 2.4 GHz [dB]} {IL 6 GHz [dB]} {Flatness [dB]} {Worst RL [dB]}}]
    append t [dr::ds::row {--- --- --- --- --- ---}]
    dict for {c rows} [dict get $dat sweep] {
        set il [lmap f [dict get $::dr::atten::cond report_hz] {format %.3f [at_freq $rows $f]}]
        append t [dr::ds::row [list $c {*}$il [format %.4f [dict get $dat flat $c]] [format %.2f [dict get $dat rl_min $c]]]]
    }
    return "$t\n"
}

# plots: insertion loss against frequency at every corner.
proc dr::atten::plots {d dir} {
    set dat [dr::bench::read_dat $dir sparam]
    set ser {}
    dict for {c rows} [dict get $dat sweep] {
        lappend ser [obj name [str $c] style [str "-"] x [nums [lmap r $rows {lindex $r 0}]] y [nums [lmap r $rows {lindex $r 1}]]]
    }
    return [list loss [obj title [str "[dict get $d name]: insertion loss between 50 ohm ports"] \
        x [axis "frequency" "Hz" 1] y [axis "insertion loss" "dB"] kind [str line] series [arr $ser] \
        hlines [arr [list [obj y [num [expr {[dict get $d atten_db] + 0.5}]] label [str "limit +0.5 dB"]] \
                         [obj y [num [expr {[dict get $d atten_db] - 0.5}]] label [str "limit -0.5 dB"]]]]]]
}
