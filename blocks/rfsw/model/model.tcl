# model.tcl -- the RF switch's model hooks for lib/model.tcl: the Verilog-A
# module daisy_rfsw.va (series and shunt conductances switched by the
# control pins, their temperature coefficients, three capacitors), fitted
# by fit.tcl from DC/AC runs of the cell, checked on |S21| by accuracy.tcl.

foreach dr_sw_part {fit accuracy} {
    source [file join [dr::kind::dir rfsw] model $dr_sw_part.tcl]
}
unset dr_sw_part

# model_ref: |S21| of the cell (netlist NET) at the sampled points and corners.
proc dr::rfsw::model_ref {d cell net dir} {
    return [dr::swacc::run $d $cell $net $dir "" [dr::swacc::jobs 1]]
}

# model_fit: the parameters of D from DC/AC runs in WORK.
proc dr::rfsw::model_fit {d cell net work ref} {
    return [dr::swfit::fit_all $cell $net $work [dict get $d vctl]]
}

proc dr::rfsw::model_card {d cell p} {
    return [dr::swfit::modelcard $d $cell $p]
}

# model_run: the card CARD at the sampled points in DIR.
proc dr::rfsw::model_run {d cell card dir pre only} {
    return [dr::swacc::run $d ${cell}_model $card $dir $pre [dr::swacc::jobs 0]]
}

proc dr::rfsw::model_report {d cell ovs tr mr} {
    return [dr::swacc::report $cell $ovs $tr $mr]
}
