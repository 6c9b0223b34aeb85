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

# model_ref: |S21| of the cell (netlist NET) at the sampled points and the
# resistor corners, run in DIR; dict point -> |S21|.
proc dr::atten::model_ref {d cell net dir} {
    return [dr::attacc::run $d $cell $net $dir "" [jobs_of 1]]
}

# model_fit: R, tc and caps of D from DC/AC runs in WORK (REF not needed).
proc dr::atten::model_fit {d cell net work ref} {
    return [dr::attfit::fit_all $d $cell $net $work]
}

# model_card: the card text of parameters P.
proc dr::atten::model_card {d cell p} {
    return [dr::attfit::modelcard $d $cell $p]
}

# model_run: the card CARD at the sampled points in DIR (ONLY is not used:
# five points run in a second); dict point -> |S21|.
proc dr::atten::model_run {d cell card dir pre only} {
    return [dr::attacc::run $d ${cell}_model $card $dir $pre [jobs_of 0]]
}

# model_report: the accuracy report of the model runs MR against the cell's TR.
proc dr::atten::model_report {d cell ovs tr mr} {
    return [dr::attacc::report $cell $ovs $tr $mr]
}
