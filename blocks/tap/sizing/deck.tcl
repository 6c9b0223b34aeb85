# deck.tcl -- the hand-analysis decks of the sizing flow.  Each proc returns
# deck text for one point; the tap is the hand-written netlist of a trial dict.

namespace eval dr::sizing {}

# header: model sections for corner MOS at temperature TEMP [C].
proc dr::sizing::header {title mos temp} {
    return "* $title\n.lib cornerMOSlv.lib $mos\n.lib cornerCAP.lib cap_typ\n.lib cornerRES.lib res_typ\n.temp $temp\n.option savecurrents=0 [dict get [dr::tap::conds] tran_option]\n"
}

# tap_call: the trial tap (netlist from dr::netlist::spice) and its instance.
proc dr::sizing::tap_call {d {rel 1.0}} {
    set s [dr::netlist::spice $d]
    set cell [dr::variant::cell $d]
    if {[dr::tap::gated $d]} {
        append s "[dr::tap::body_source $d iref $rel]\nX1 rf out 0 iref $cell\n"
    } elseif {[dr::tap::isolated $d]} {
        append s "[dr::tap::body_source $d vbody 1.0]\nX1 rf out 0 vbody $cell\n"
    } else {
        append s "X1 rf out 0 $cell\n"
    }
    return $s
}

# load: the measurement load of docs/spec.md (voltmeter 10 Mohm || pad C).
proc dr::sizing::load {} {
    set c [dict get [dr::tap::conds] pad_c_f]
    set r [dict get [dr::tap::conds] pad_r_ohm]
    return "Rpad out 0 $r\nCpad out 0 $c\n"
}

# tran_deck: settled output change at AMP [V peak], F [Hz] from a 50-ohm source,
# and the 90 % settling time.  Starts at the zero-RF operating point, so
# v(out) at t=0 is the pedestal.  TSTOP [s].
proc dr::sizing::tran_deck {d amp f mos temp tstop} {
    set s [header "tran amp=$amp f=$f" $mos $temp]
    append s [tap_call $d] [load]
    append s "Vrf src 0 dc 0 sin(0 $amp $f)\nRs src rf 50\n"
    # bench-only voltmeter averaging (ideal buffer + 10 ns RC) so that the
    # ripple does not decide the 90 % crossing
    append s "Ebuf outb 0 out 0 1\nRf outb vf 1k\nCf vf 0 10p\n"
    set step [expr {1.0 / $f / 24.0}]
    append s ".control\ntran $step $tstop 0 $step\n"
    append s "let ped = v(out)\[0\]\n"
    append s "meas tran vend avg v(out) from=[expr {$tstop - 20.0/$f}] to=$tstop\n"
    append s "let dv = vend - ped\n"
    append s "let v90 = ped + 0.9*dv\n"
    append s "meas tran t90 when v(vf)=v90 cross=last\n"
    append s "echo RESULT ped \$&ped\necho RESULT dv \$&dv\necho RESULT t90 \$&t90\n"
    append s ".endc\n.end\n"
    return $s
}

# op_deck: zero-RF operating point: pedestal, body-bias current [A] and the
# input admittance at F [Hz] (Cin = Im(Y)/omega, from a 1 V ac source at rf).
proc dr::sizing::op_deck {d f mos temp} {
    set s [header "op" $mos $temp]
    append s [tap_call $d] [load]
    append s "Vrf rf 0 dc 0 ac 1\n"
    append s ".control\nop\nlet ped = v(out)\n"
    switch [dict get $d body] {
        forward   {append s "let ib = -i(vb_vbody)\nlet vb = v(vbody)\n"}
        forward_i {append s "let ib = [dr::tap::body_current $d vbody]\nlet vb = v(vbody)\n"}
        default   {append s "let ib = 0\nlet vb = 0\n"}
    }
    append s "echo RESULT ped \$&ped\necho RESULT ib \$&ib\necho RESULT vb \$&vb\n"
    append s "ac lin 1 $f $f\nlet cin = imag(-i(vrf))/(2*pi*$f)\nlet gin = real(-i(vrf))\n"
    append s "echo RESULT cin \$&cin\necho RESULT gin \$&gin\n.endc\n.end\n"
    return $s
}

# coupling_deck: the gate-biased stage's bias network alone at the zero-RF
# operating point (Iref into MR, M2 with its source at 10 mV): the ratios
# |v(g)/v(a)| (Cc against the gate's capacitance and the rhigh stripes)
# and |v(iref)/v(a)| (what Cd leaves of node a's swing on the bias node)
# at F1, F0 and F2 [Hz], node a driven; MOS, TEMP and the resistor corner RES.
proc dr::sizing::coupling_deck {d f1 f0 f2 {mos mos_tt} {temp 27} {res res_typ}} {
    set s [string map [list "cornerRES.lib res_typ" "cornerRES.lib $res"] [header "coupling" $mos $temp]]
    set recs [lmap r [dr::tap::gate_devices $d "" rf out iref] {
        expr {[lindex $r 0] in {C1_1 M1_1 C2_1} ? [continue] : $r}}]
    foreach r $recs {append s "[dr::netlist::spice_line $r]\n"}
    append s "[dr::tap::body_source $d iref 1.0]\nVa a1 0 dc 0 ac 1\nVo out 0 dc 0.01\n"
    append s ".control\nop\n"
    foreach {tag f} [list f1 $f1 f0 $f0 f2 $f2] {
        append s "ac lin 1 $f $f\nlet hg = abs(v(g1)/v(a1))\nlet hv = abs(v(iref)/v(a1))\n"
        append s "echo RESULT hg_$tag \$&hg\necho RESULT hv_$tag \$&hv\ndestroy all\n"
    }
    append s ".endc\n.end\n"
    return $s
}
