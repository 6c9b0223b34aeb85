# model.tcl -- the tap's model hooks for lib/model.tcl: the Verilog-A
# module daisy_tap.va (one doubler stage, chained N times per tap by the
# modelcard's wrapper), its sampled points (accuracy.tcl) and its fit
# (fit.tcl).  See README.md in this folder.

foreach dr_tap_part {accuracy fit} {
    source [file join [dr::kind::dir tap] model $dr_tap_part.tcl]
}
unset dr_tap_part


# model_ref: the transistor runs of the cell (netlist NET) at every sampled
# point in DIR; dict point -> v(out).
proc dr::tap::model_ref {d cell net dir} {
    dr::acc::use_mode $d
    return [dr::acc::run_points $d $cell $net $dir ""]
}

# model_fit: the parameters of D's card from DC/AC transistor runs in WORK,
# calibrated against the reference runs REF.
proc dr::tap::model_fit {d cell net work ref} {
    dr::acc::use_mode $d
    set p [dr::fit::fit_all $d $cell $net $work]
    return [dr::fit::calibrate $d $cell $p $work $ref]
}

# model_card: the card text of parameters P.
proc dr::tap::model_card {d cell p} {
    return [dr::fit::modelcard $d $cell $p]
}

# model_run: the card CARD (subcircuit <cell>_model) at the sampled points
# (ONLY: a subset) in DIR, PRE the control lines that load the OSDI; dict
# point -> v(out).
proc dr::tap::model_run {d cell card dir pre only} {
    dr::acc::use_mode $d
    return [dr::acc::run_points $d ${cell}_model $card $dir $pre $only]
}

# model_report: the accuracy report (lib/model_lib.tcl format) of the model
# runs MR against the cell runs TR.
proc dr::tap::model_report {d cell ovs tr mr} {
    dr::acc::use_mode $d
    set pts [lmap {n t f a} $::dr::acc::points {expr {$a == 0 ? [continue] : " $t C/[format %g [expr {$f / 1e9}]] GHz/$a V"}}]
    set txt "# model vs transistor, $cell, overrides: $ovs\n# body [dict get $d body]; sampled points:[join $pts ,]\n"
    append txt "# point temp f amp v_tran v_model dv_tran dv_model err_db\n"
    set worst ""; set wdb -1
    foreach {pname temp f amp} $::dr::acc::points {
        foreach sfx [dr::acc::suffixes $d] {
            set name $pname$sfx
            if {![dict exists $mr $name]} continue
            if {$amp == 0} {append txt "# ped_$name [dict get $tr $name] [dict get $mr $name]\n"; continue}
            if {$sfx ni [dr::acc::rf_suffixes $d]} continue
            set z [dr::acc::ref_of $temp]$sfx
            lassign [dr::msim::accuracy_line $name $temp $f $amp [dict get $tr $name] [dict get $mr $name] \
                [expr {[dict get $tr $name] - [dict get $tr $z]}] [expr {[dict get $mr $name] - [dict get $mr $z]}]] line ae
            append txt "$line\n"
            if {$ae > $wdb} {set wdb $ae; set worst $name}
        }
    }
    return "${txt}worst $worst [expr {$wdb >= 1e9 ? "nan" : [format %.3f $wdb]}]\n"
}
