# model.tcl -- the loopback path's model hooks for lib/model.tcl: the card
# joins two daisy_rfsw switches (blocks/rfsw/model/daisy_rfsw.va, fitted on
# the loopback's own switch subcell, extracted alone) and one daisy_att pad
# (blocks/atten/model/daisy_att.va, fitted on the pad subcell), the way the
# cell joins them; checked on |S21| on and off by the switch's accuracy
# bench (blocks/rfsw/model/accuracy.tcl) against the whole extracted cell.

dr::kind::source_part rfsw model/model.tcl
dr::kind::source_part atten model/model.tcl

# sub_netlist: extracts subcell KEY (sw or pad, from the geometry notes of
# build/<v>/geo.tcl) into WORK; returns {netlist cell}.
proc dr::loopback::sub_netlist {d key work} {
    set b [file join $::dr::io::ROOT build [dict get $d name]]
    set geo [lindex [split [dr::io::slurp [file join $b geo.tcl]] \n] 1]
    set cell [dict get $geo ${key}_cell]
    set out [file join $work $key.spice]
    set magic [list magic -dnull -noconsole -rcfile [file join [dr::kit::root] libs.tech magic ihp-sg13g2.magicrc]]
    set env [list MAG_DIR=[file join $b mag] CELL=$cell PTS=[dict get $geo ${key}_pts] WORK=[file join $work $key] OUT=$out]
    if {[catch {exec env {*}$env {*}$magic [file join [dr::kind::dir loopback] model subpex.tcl] </dev/null} msg] || ![file exists $out]} {
        error "loopback model: extraction of $cell failed ([lindex [split $msg \n] end])"
    }
    return [list $out $cell]
}

proc dr::loopback::model_ref {d cell net dir} {
    return [dr::swacc::run $d $cell $net $dir "" [dr::swacc::jobs 1]]
}

# model_fit: the switch parameters (daisy_rfsw) from the switch subcell and
# the pad's (daisy_att) from the pad subcell; dict sw P pad P.
proc dr::loopback::model_fit {d cell net work ref} {
    lassign [sub_netlist $d sw $work] swnet swcell
    lassign [sub_netlist $d pad $work] padnet padcell
    foreach sub {swfit padfit} {dr::msim::prepare [file join $work $sub]}
    set sw [dr::swfit::fit_all $swcell $swnet [file join $work swfit] [dict get $d vctl]]
    set pad [dr::attfit::fit_all [pad_dict $d] $padcell $padnet [file join $work padfit]]
    return [dict create sw $sw pad $pad]
}

# model_card: the two .model lines and the wrapper subcircuit in, out,
# ctl, ctlb, gnd: switch a, pad, switch b (mirrored).
proc dr::loopback::model_card {d cell p} {
    set pad [dict filter [dict get $p pad] script {k v} {expr {![string match _* $k]}}]
    set t "* $cell behavioural model: two daisy_rfsw switches (blocks/rfsw/model/) and one daisy_att pad\n"
    append t "* (blocks/atten/model/), fitted by blocks/loopback/model/model.tcl on the cell's own subcells\n"
    append t [dr::swfit::model_line ${cell}_swva daisy_rfsw [dict get $p sw]]
    append t [dr::swfit::model_line ${cell}_padva daisy_att $pad]
    append t ".subckt ${cell}_model in out ctl ctlb gnd\n"
    append t "NA in na ctl ctlb gnd ${cell}_swva\nNP na nb gnd ${cell}_padva\nNB out nb ctl ctlb gnd ${cell}_swva\n"
    append t ".ends ${cell}_model\n"
    return $t
}

# model_run: the card at the sampled points; the pad's OSDI is compiled
# into DIR beside the switch's (PRE loads that one).
proc dr::loopback::model_run {d cell card dir pre only} {
    file mkdir $dir
    set osdi [file join $dir daisy_att.osdi]
    if {[catch {exec openvaf [file join [dr::kind::dir atten] model daisy_att.va] -o $osdi} msg] && ![file exists $osdi]} {
        error "loopback model: openvaf on daisy_att.va failed: $msg"
    }
    return [dr::swacc::run $d ${cell}_model $card $dir "${pre}pre_osdi $osdi\n" [dr::swacc::jobs 0]]
}

proc dr::loopback::model_report {d cell ovs tr mr} {
    return [dr::swacc::report $cell $ovs $tr $mr]
}
