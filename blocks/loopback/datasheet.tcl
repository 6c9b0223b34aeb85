# datasheet.tcl -- the loopback path's datasheet sections and plots.

namespace eval dr::loopback {
    namespace path ::dr::json
}

# datasheet_sections: the parts and the loss per corner.
proc dr::loopback::datasheet_sections {d dir} {
    return [list [ds_parts $d] [ds_loss $dir]]
}

# ds_parts: the switch and pad the path is made of.
proc dr::loopback::ds_parts {d} {
    set t "## Parts\n\nSwitch a (in -> na), T pad (na -> nb), switch b mirrored (out -> nb), one cell; both shunts on the pad\n"
    append t "side. The switch is kind rfsw with these keys (datasheet of sw1 for its figures alone), the pad kind atten.\n\n"
    append t [dr::ds::row {Device Model Nodes Size}] [dr::ds::row {--- --- --- ---}]
    foreach r [devices $d] {
        lassign $r name model nodes par
        append t [dr::ds::row [list $name $model [join $nodes {, }] [join [lmap {k v} $par {string cat "$k=$v"}] { }]]]
    }
    return "$t\n"
}

# ds_loss: loss, the expected loss, flatness, isolation and match per corner.
proc dr::loopback::ds_loss {dir} {
    set dat [dr::bench::read_dat $dir sparam]
    set t "## Loss over corners\n\nExpected = atten_db + 2 x the loss of one switch (hand-written netlist, same corner, same deck).\n\n"
    append t [dr::ds::row {Corner {Loss 2.4 GHz [dB]} {Expected [dB]} {Loss 1 GHz [dB]} {Loss 6 GHz [dB]} {Flatness [dB]} {Isolation off 2.4 GHz [dB]} {Worst S11 [dB]}}]
    append t [dr::ds::row {--- --- --- --- --- --- --- ---}]
    dict for {c rows} [dict get $dat sweep] {
        append t [dr::ds::row [list $c [format %.3f [dict get $dat loss24 $c]] [format %.3f [dict get $dat expect24 $c]] \
            [format %.3f [dr::atten::at_freq $rows 1e9 1]] [format %.3f [dr::atten::at_freq $rows 6e9 1]] \
            [format %.3f [dict get $dat flat $c]] [format %.1f [dict get $dat iso24 $c]] [format %.2f [dict get $dat s11 $c]]]]
    }
    return "$t\n"
}

# plots: the path's loss against frequency at every corner.
proc dr::loopback::plots {d dir} {
    set dat [dr::bench::read_dat $dir sparam]
    set ser {}
    dict for {c rows} [dict get $dat sweep] {
        lappend ser [obj name [str $c] style [str "-"] x [nums [lmap r $rows {lindex $r 0}]] y [nums [lmap r $rows {lindex $r 1}]]]
    }
    return [list loss [obj title [str "[dict get $d name]: loss of the loopback path (on) between 50 ohm ports"] \
        x [axis "frequency" "Hz" 1] y [axis "loss" "dB"] kind [str line] series [arr $ser]]]
}
