# datasheet.tcl -- the RF switch's datasheet sections and plots.

namespace eval dr::rfsw {
    namespace path ::dr::json
}

# datasheet_sections: devices, small signal per corner, large signal and control.
proc dr::rfsw::datasheet_sections {d dir} {
    return [list [ds_devices $d] [ds_sparam $dir] [ds_power $dir] [ds_control $dir]]
}

# ds_devices: the drawn devices of the switch.
proc dr::rfsw::ds_devices {d} {
    set t "## Devices\n\nSeries-shunt switch of sg13_hv_nmos (thick gate, 3.3 V), bodies on the substrate (gnd), gates\n"
    append t "behind rppd resistors (they float at RF). Sizes: docs/sizing/rfsw.md.\n\n"
    append t [dr::ds::row {Device Model Nodes Size}] [dr::ds::row {--- --- --- ---}]
    foreach r [devices $d] {
        lassign $r name model nodes par
        set size [expr {$model eq "rppd" ? "W [dict get $par w] x L [dict get $par l] um ([format %.0f [dict get [rg_geometry $d] r]] ohm, closed form at res_typ; tests/t_52_rfsw_values against the kit model)" \
            : "W [dict get $par w] um, L [dict get $par l] um, [dict get $par ng] fingers"}]
        append t [dr::ds::row [list $name $model [join $nodes {, }] $size]]
    }
    return "$t\n"
}

# ds_sparam: insertion loss, isolation and |S11| at every corner.
proc dr::rfsw::ds_sparam {dir} {
    set dat [dr::bench::read_dat $dir sparam]
    set t "## Small signal over corners (50 ohm ports)\n\n"
    append t [dr::ds::row {Corner {IL 1 GHz [dB]} {IL 2.4 GHz [dB]} {IL 6 GHz [dB]} {Iso 2.4 GHz [dB]} {Iso 6 GHz [dB]} {Worst S11 on [dB]}}]
    append t [dr::ds::row {--- --- --- --- --- --- ---}]
    dict for {c rows} [dict get $dat sweep] {
        set il [lmap f {1e9 2.4e9 6e9} {format %.3f [dr::atten::at_freq $rows $f 1]}]
        append t [dr::ds::row [list $c {*}$il [format %.2f [dict get $dat iso24 $c]] [format %.2f [dict get $dat iso6 $c]] [format %.2f [dict get $dat s11 $c]]]]
    }
    return "$t\n"
}

# ds_power: input P1dB on and the largest input off per corner.
proc dr::rfsw::ds_power {dir} {
    set dat [dr::bench::read_dat $dir power]
    set t "## Large signal at 2.4 GHz (available power of a 50 ohm source)\n\n"
    append t "P1dB on: 1 dB drop of the insertion gain. Off: 1 dB drop of the port-1 level (the node the off switch\n"
    append t "hangs on). A value marked (>=) did not compress within the sweep.\n\n"
    append t [dr::ds::row {Corner {P1dB on [dBm]} {Largest input off [dBm]}}] [dr::ds::row {--- --- ---}]
    dict for {c v} [dict get $dat p1db] {
        set cells [list $c]
        foreach k {p1db poff} {
            lappend cells "[expr {[dict get $dat ${k}_reached $c] ? "" : ">= "}][format %.2f [dict get $dat $k $c]]"
        }
        append t [dr::ds::row $cells]
    }
    return "$t\n"
}

# ds_control: switching times and control-pin current per corner.
proc dr::rfsw::ds_control {dir} {
    set dat [dr::bench::read_dat $dir switching]
    set t "## Control\n\n"
    append t [dr::ds::row {Corner {t on [ns]} {t off [ns]} {Control pin DC current, high [nA]}}] [dr::ds::row {--- --- --- ---}]
    dict for {c v} [dict get $dat ton] {
        append t [dr::ds::row [list $c [format %.2f [expr {$v * 1e9}]] [format %.2f [expr {[dict get $dat toff $c] * 1e9}]] \
            [format %.4f [expr {[dict get $dat ictl $c] * 1e9}]]]]
    }
    return "$t\n"
}

# plots: loss and isolation against frequency; the large-signal curves.
proc dr::rfsw::plots {d dir} {
    set dat [dr::bench::read_dat $dir sparam]
    set ser {}
    dict for {c rows} [dict get $dat sweep] {
        set f [nums [lmap r $rows {lindex $r 0}]]
        lappend ser [obj name [str "IL on $c"] style [str "-"] x $f y [nums [lmap r $rows {lindex $r 1}]]]
        lappend ser [obj name [str "isolation off $c"] style [str "--"] x $f y [nums [lmap r $rows {lindex $r 3}]]]
    }
    set p [list sparam [obj title [str "[dict get $d name]: insertion loss (on) and isolation (off), 50 ohm ports"] \
        x [axis "frequency" "Hz" 1] y [axis "loss" "dB" 1] kind [str line] series [arr $ser]]]
    set pw [dr::bench::read_dat $dir power]
    set ser {}
    foreach {k what} {p1db_curve "on: insertion gain" poff_curve "off: port-1 level"} {
        dict for {c curve} [dict get $pw $k] {
            lappend ser [obj name [str "$what $c"] style [str [expr {$k eq "p1db_curve" ? "-o" : "--s"}]] \
                x [nums [lmap q $curve {dbm [lindex $q 0] [dict get $d z0]}]] y [nums [lmap q $curve {lindex $q 1}]]]
        }
    }
    lappend p power [obj title [str "[dict get $d name]: large signal at 2.4 GHz"] \
        x [axis "available input power" "dBm"] y [axis "gain / level" "dB"] kind [str line] series [arr $ser]]
    return $p
}
