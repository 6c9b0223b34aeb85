# accuracy.tcl -- the T pad model (daisy_att.va, fitted by fit.tcl) against
# the cell netlist (extracted when present): |S21| between Z0 ports at the
# sampled points, both sides at res_typ / cap_typ.  The cell is also run at
# the other resistor corners (27 C, 2.4 GHz), reported as comment lines:
# the model is typical-only, so those are the corner spread, not an error.
# The report has the accuracy format of lib/model_lib.tcl (|S21| linear as
# the value and its change; err_db = 20 log10(model / cell)).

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
        lassign [dr::msim::accuracy_line $name $temp $f $amp $vt $vm $vt $vm] line ae
        append txt "$line\n"
        if {$ae > $wdb} {set wdb $ae; set worst $name}
    }
    foreach rc $corner_points {
        set vt [dict get $tr c_$rc]; set vm [dict get $mr s27_2g4]
        append txt [format "# corner %s 27 C 2.4 GHz: transistor |S21| %.6g (IL %.3f dB), typical model %.6g, %+.3f dB (corner spread, model is typical-only)\n" \
            $rc $vt [expr {-20 * log10($vt)}] $vm [expr {20 * log10($vm / $vt)}]]
    }
    append txt "worst $worst [format %.5f $wdb]\n"
    return $txt
}
