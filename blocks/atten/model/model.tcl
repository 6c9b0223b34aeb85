# model.tcl -- the T attenuator's model hooks for lib/model.tcl: the
# Verilog-A module daisy_att.va (three resistors with their temperature
# coefficients, three shunt caps), fitted by fit.tcl from DC/AC runs of the
# cell, checked on |S21| by accuracy.tcl.

foreach dr_att_part {fit accuracy} {
    source [file join [dr::kind::dir atten] model $dr_att_part.tcl]
}
unset dr_att_part


# jobs_of: the {key temp f corner} runs of the sampled points (and, with
# CORNERS, the resistor-corner runs of the cell).
proc dr::atten::jobs_of {corners} {
    set j {}
    foreach {name temp f} $::dr::attacc::points {lappend j $name $temp $f res_typ}
    if {$corners} {
        foreach rc $::dr::attacc::corner_points {lappend j c_$rc 27 2.4e9 $rc}
    }
    return $j
}

# model_ref: |S21| of the cell at the sampled points and corners -> ref.txt.
proc dr::atten::model_ref {d bdir} {
    set cell [dr::variant::cell $d]
    lassign [dr::msim::cell_netlist $bdir $cell] net view
    set tr [dr::attacc::run $d $cell $net [file join $bdir model ref] "" [jobs_of 1]]
    set txt "# cell |S21| ($view netlist [dr::io::rel $net])\n"
    dict for {k v} $tr {append txt "$k $v\n"}
    dr::msim::write [file join $bdir model ref.txt] $txt
}

# model_fit: R, tc and caps from DC/AC runs -> fit.spice and params.tcl.
proc dr::atten::model_fit {d bdir} {
    set cell [dr::variant::cell $d]
    set dir [file join $bdir model]
    lassign [dr::msim::cell_netlist $bdir $cell] net view
    set work [file join $dir fit]
    dr::msim::prepare $work
    set p [dr::attfit::fit_all $d $cell $net $work]
    dict set p _source $view
    set txt "# fitted by blocks/atten/model/fit.tcl from [dict get $d name] ($view netlist, res_typ, cap_typ)\n"
    dict for {k v} $p {append txt [list $k $v] \n}
    dr::msim::write [file join $dir params.tcl] $txt
    dr::msim::write [file join $dir fit.spice] [dr::attfit::modelcard $d $cell $p]
}

# model_check: the card CARD (overrides OVS) at the sampled points against
# ref.txt -> the report OUT (ONLY is not used: five points run in a second).
proc dr::atten::model_check {d bdir card out ovs only} {
    set cell [dr::variant::cell $d]
    set mdir [file join $bdir model]
    set tr [dr::msim::read_dict [file join $mdir ref.txt]]
    set wdir [file join $mdir run_[file rootname [file tail $out]]]
    file mkdir $wdir
    dr::msim::write [file join $wdir card.spice] [dr::msim::override [dr::io::slurp $card] $ovs]
    set mr [dr::attacc::run $d ${cell}_model [file join $wdir card.spice] $wdir \
        "pre_osdi [file join $mdir model.osdi]\n" [jobs_of 0]]
    dr::msim::write $out [dr::attacc::report $cell $ovs $tr $mr]
}
