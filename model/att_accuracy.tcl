#!/usr/bin/env tclsh
# att_accuracy.tcl -- the T pad model (model/daisy_att.va, fitted by
# model/att_fit.tcl) against the cell netlist (extracted when present).
#   tclsh model/att_accuracy.tcl VARIANT.tcl BDIR OUT ?key=value|key*=factor|key+=delta ...?
# Bench: ideal 1 V ac source behind Z0, Z0 load on p2 (variant key z0);
# |S21| = |2 V(p2) / Vs|.  Both sides at res_typ / cap_typ; the model uses
# BDIR/model/<cell>_model.spice (overrides applied: a planted fault) and
# BDIR/model/daisy_att.osdi.  The transistor side is also run at the other
# resistor corners (27 C, 2.4 GHz) and reported as comment lines: the model
# is typical-only, so those are the corner spread, not a model error.
# OUT: the t_41 format (9 fields a point: name temp f amp v_tran v_model
# dv_tran dv_model err_db, |S21| linear, err_db = 20 log10(dv_model/dv_tran)),
# last line "worst <point> <abs dB>".
set here [file dirname [file normalize [info script]]]
source [file join $here sim.tcl]
source [file join $here accuracy.tcl]   ;# dr::acc::override
source [file join $here att_fit.tcl]    ;# dr::attfit::libs

namespace eval dr::attacc {
    # sampled points: name temp(C) f(Hz)
    variable points {
        s27_1g    27 1e9
        s27_2g4   27 2.4e9
        s27_6g    27 6e9
        sm40_2g4 -40 2.4e9
        s85_2g4   85 2.4e9
    }
    variable corner_points {res_wcs res_bcs}   ;# transistor side only, 27 C, 2.4 GHz
    variable amp 1                             ;# V, ac source amplitude
}

# deck: |S21| of subcircuit DUT (file INC) at TEMP, F, resistor corner RC;
# PRE: extra control lines (the OSDI load of the model).
proc dr::attacc::deck {d dut inc temp f rc pre} {
    variable amp
    set z0 [dict get $d z0]
    set t "* att_accuracy bench $dut T=$temp f=$f $rc\n[dr::attfit::libs $rc]"
    append t ".include $inc\n.temp $temp\n"
    append t "Vs src 0 dc 0 ac $amp\nRs src p1 $z0\nRl p2 0 $z0\n"
    append t [dr::msim::xline $d dut $dut]
    append t ".control\n$pre"
    append t "ac lin 1 $f $f\nlet s21 = mag(2 * v(p2) / v(src))\necho RESULT s21 \$&s21\n"
    append t ".endc\n.end\n"
    return $t
}

# run: runs JOBS (list of key temp f corner) with DUT; returns dict key -> |S21|.
proc dr::attacc::run {d dut inc dir pre jobs} {
    dr::msim::prepare $dir
    set decks {}
    foreach {key temp f rc} $jobs {
        set p [file join $dir $key.cir]
        dr::msim::write $p [deck $d $dut $inc $temp $f $rc $pre]
        lappend decks $key $p
    }
    set res [dr::msim::run_many [dict values $decks]]
    set out [dict create]
    dict for {key p} $decks {dict set out $key [dict get $res $p s21]}
    return $out
}

# report: the OUT text from transistor results TR and model results MR.
proc dr::attacc::report {cell ovs tr mr} {
    variable points; variable amp; variable corner_points
    set txt "# model vs transistor, $cell, overrides: $ovs\n"
    append txt "# body none (attenuator); sampled points:[join [lmap {n t f} $points {
        format " %s C/%g GHz" $t [expr {$f / 1e9}]}] ,]\n"
    append txt "# point temp f amp v_tran v_model dv_tran dv_model err_db\n"
    set worst ""; set wdb -1
    foreach {name temp f} $points {
        set vt [dict get $tr $name]; set vm [dict get $mr $name]
        set e [expr {20 * log10($vm / $vt)}]
        append txt [format "%-9s %4s %-6s %-3s %.6g %.6g %.6g %.6g %.5f\n" \
            $name $temp $f $amp $vt $vm $vt $vm $e]
        if {abs($e) > $wdb} {set wdb [expr {abs($e)}]; set worst $name}
    }
    foreach rc $corner_points {
        set vt [dict get $tr c_$rc]; set vm [dict get $mr s27_2g4]
        append txt [format "# corner %s 27 C 2.4 GHz: transistor |S21| %.6g (IL %.3f dB), typical model %.6g, %+.3f dB (corner spread, model is typical-only)\n" \
            $rc $vt [expr {-20 * log10($vt)}] $vm [expr {20 * log10($vm / $vt)}]]
    }
    append txt "worst $worst [format %.5f $wdb]\n"
    return $txt
}

proc dr::attacc::main {argv} {
    variable points; variable corner_points
    lassign $argv file bdir out
    if {$out eq ""} {error "usage: att_accuracy.tcl VARIANT.tcl BDIR OUT ?key=value|key*=factor|key+=delta ...?"}
    set ovs [lrange $argv 3 end]
    set d [dr::variant::load $file]
    if {![dict get $d attenuator]} {error "att_accuracy: [dict get $d name] is not the attenuator (attenuator 0)"}
    set cell [dr::variant::cell $d]
    set mdir [file normalize [file join $bdir model]]
    set card [file join $mdir ${cell}_model.spice]
    set osdi [file join $mdir daisy_att.osdi]
    foreach f [list $card $osdi] {
        if {![file exists $f]} {error "missing $f (make VARIANT=[dict get $d name] att-model)"}
    }
    lassign [dr::msim::cell_netlist $bdir $cell] net kind
    set tag [file rootname [file tail $out]]
    set wdir [file join $mdir acc_$tag]

    set jt {}; set jm {}
    foreach {name temp f} $points {
        lappend jt $name $temp $f res_typ
        lappend jm $name $temp $f res_typ
    }
    foreach rc $corner_points {lappend jt c_$rc 27 2.4e9 $rc}
    set tr [run $d $cell $net [file join $wdir tran] "" $jt]

    set fh [open $card]; set ctext [read $fh]; close $fh
    set ctext [dr::acc::override $ctext $ovs]
    file mkdir [file join $wdir model]
    set mcard [file join $wdir model card.spice]
    dr::msim::write $mcard $ctext
    set mr [run $d ${cell}_model $mcard [file join $wdir model] "pre_osdi $osdi\n" $jm]

    set txt [report $cell $ovs $tr $mr]
    dr::msim::write $out $txt
    puts -nonewline $txt
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dr::attacc::main $argv} msg]} {
        puts stderr "error: $msg"
        exit 1
    }
}
