# model.tcl -- the tap's model hooks for lib/model.tcl: the Verilog-A
# module daisy_tap.va (one doubler stage, chained N times per tap by the
# modelcard's wrapper), its sampled points (accuracy.tcl) and its fit
# (fit.tcl).  See README.md in this folder.

foreach dr_tap_part {accuracy fit} {
    source [file join [dr::kind::dir tap] model $dr_tap_part.tcl]
}
unset dr_tap_part


# model_ref: the transistor runs of the cell (extracted netlist when built)
# at every sampled point -> BDIR/model/ref.txt.
proc dr::tap::model_ref {d bdir} {
    dr::acc::use_mode $d
    set cell [dr::variant::cell $d]
    lassign [dr::msim::cell_netlist $bdir $cell] net view
    set r [dr::acc::run_points $d $cell $net [file join $bdir model ref] ""]
    set txt "# transistor-level v(out) at 0.9..1 us ($view netlist [dr::io::rel $net]), V\n"
    dict for {k v} $r {append txt "$k $v\n"}
    dr::msim::write [file join $bdir model ref.txt] $txt
}

# model_fit: fits the card of D from DC/AC transistor runs and calibrates it
# against ref.txt -> BDIR/model/fit.spice and params.tcl.
proc dr::tap::model_fit {d bdir} {
    dr::acc::use_mode $d
    set cell [dr::variant::cell $d]
    set dir [file join $bdir model]
    lassign [dr::msim::cell_netlist $bdir $cell] net view
    set work [file join $dir fit]
    dr::msim::prepare $work
    set p [dr::fit::fit_all $d $cell $net $work]
    dict set p _source $view
    set p [dr::fit::calibrate $d $cell $p $work [file join $dir ref.txt]]
    set txt "# fitted by blocks/tap/model/fit.tcl from [dict get $d name] ($view netlist, mos_tt, cap_typ)\n"
    dict for {k v} $p {append txt [list $k $v] \n}
    dr::msim::write [file join $dir params.tcl] $txt
    dr::msim::write [file join $dir fit.spice] [dr::fit::modelcard $d $cell $p]
}

# model_check: the modelcard CARD (overrides OVS applied, ONLY: a subset of
# the points) at the sampled points, against ref.txt -> the report OUT.
proc dr::tap::model_check {d bdir card out ovs only} {
    dr::acc::use_mode $d
    set cell [dr::variant::cell $d]
    set mdir [file join $bdir model]
    set tr [dr::msim::read_dict [file join $mdir ref.txt]]
    set wdir [file join $mdir run_[file rootname [file tail $out]]]
    file mkdir $wdir
    dr::msim::write [file join $wdir card.spice] [dr::msim::override [dr::io::slurp $card] $ovs]
    set pre "pre_osdi [file join $mdir model.osdi]\n"
    set mr [dr::acc::run_points $d ${cell}_model [file join $wdir card.spice] $wdir $pre $only]
    set pts [lmap {n t f a} $::dr::acc::points {expr {$a == 0 ? [continue] : " $t C/[format %g [expr {$f / 1e9}]] GHz/$a V"}}]
    set txt "# model vs transistor, $cell, overrides: $ovs\n# body [dict get $d body]; sampled points:[join $pts ,]\n"
    append txt "# point temp f amp v_tran v_model dv_tran dv_model err_db\n"
    set worst ""; set wdb -1
    foreach {pname temp f amp} $::dr::acc::points {
        foreach sfx [dr::acc::suffixes $d] {
            set name $pname$sfx
            if {![dict exists $mr $name]} continue
            if {$amp == 0} {append txt "# ped_$name [dict get $tr $name] [dict get $mr $name]\n"; continue}
            set z [dr::acc::ref_of $temp]$sfx
            lassign [dr::msim::accuracy_line $name $temp $f $amp [dict get $tr $name] [dict get $mr $name] \
                [expr {[dict get $tr $name] - [dict get $tr $z]}] [expr {[dict get $mr $name] - [dict get $mr $z]}]] line ae
            append txt "$line\n"
            if {$ae > $wdb} {set wdb $ae; set worst $name}
        }
    }
    append txt "worst $worst [expr {$wdb >= 1e9 ? "nan" : [format %.3f $wdb]}]\n"
    dr::msim::write $out $txt
}
