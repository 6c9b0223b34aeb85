# fit.tcl -- fits the parameters of daisy_att.va (T pad: r1 r2 r3
# with linear temperature coefficients, shunt caps cp1 ct cp2) for the
# attenuator variant from ngspice runs of the cell netlist (extracted when
# present, else the hand-written one), corner res_typ / cap_typ:
#   R, tc  DC at -40, 27, 85 C: 1 mA into p1 (p2 open) gives Z11 = r1 + r3 and
#          Z21 = r3; 1 mA into p2 (p1 open) gives Z22 = r2 + r3.  r at 27 C,
#          tc = least-squares slope of r(T) / r(27 C).
#   caps   AC at f_ac, 27 C, the other port shorted: Y11, Y21, Y22.  With the
#          T's conductances g1 g2 g3 (27 C DC):
#            Y21 = -g1 g2 / (g1 + g2 + g3 + j w ct)
#            Y11 = g1 + j w cp1 - g1^2 / (g1 + g2 + g3 + j w ct)   (Y22 alike)
#          so ct = g1 g2 Im(Y21) / (w |Y21|^2), cp1 = (Im Y11 - g1/g2 Im Y21) / w,
#          cp2 = (Im Y22 - g2/g1 Im Y21) / w.
# model.tcl writes params.tcl and the card (.model <cell>_va daisy_att ...
# and the wrapper .subckt <cell>_model p1 p2 gnd).

namespace eval dr::attfit {
    variable temps {-40 27 85}   ;# C
    variable f_ac  2.4e9         ;# Hz, capacitance read-out frequency
    variable i_dc  1e-3          ;# A, DC test current
    variable pi    3.141592653589793
}

# libs: library lines for resistor corner RC (caps typical).
proc dr::attfit::libs {{rc res_typ}} {
    return ".lib cornerRES.lib $rc\n.lib cornerCAP.lib cap_typ\n"
}

# dc_deck: two copies of CELL from NET at TEMP (C): current into p1 of Xa,
# into p2 of Xb, the other port open.
proc dr::attfit::dc_deck {d cell net temp} {
    variable i_dc
    set t "* att_fit.tcl DC of $cell at $temp C\n[libs]"
    append t ".include $net\n.temp $temp\n"
    append t "Ia 0 a1 dc $i_dc\n[dr::msim::xline $d a $cell {p1 a1 p2 a2}]"
    append t "Ib 0 b2 dc $i_dc\n[dr::msim::xline $d b $cell {p1 b1 p2 b2}]"
    append t ".control\nop\n"
    foreach {k node} {z11 a1 z21 a2 z22 b2} {
        append t "let $k = v($node) / $i_dc\necho RESULT $k \$&$k\n"
    }
    append t ".endc\n.end\n"
    return $t
}

# ac_deck: Y11, Y21 (Xa driven at p1) and Y22 (Xb driven at p2) at f_ac, 27 C;
# real and imaginary parts as RESULT lines.
proc dr::attfit::ac_deck {d cell net} {
    variable f_ac
    set t "* att_fit.tcl AC of $cell at $f_ac Hz\n[libs]"
    append t ".include $net\n.temp $dr::msim::T0c\n"
    append t "Va1 a1 0 dc 0 ac 1\nVa2 a2 0 dc 0\n[dr::msim::xline $d a $cell {p1 a1 p2 a2}]"
    append t "Vb1 b1 0 dc 0\nVb2 b2 0 dc 0 ac 1\n[dr::msim::xline $d b $cell {p1 b1 p2 b2}]"
    append t ".control\nac lin 1 $f_ac $f_ac\n"
    append t "[dr::msim::y_readout {y11 Va1 y21 Va2 y22 Vb2}].endc\n.end\n"
    return $t
}

# resistors: dict r1 r2 r3 (ohm) from one DC result dict.
proc dr::attfit::resistors {r} {
    set r3 [dict get $r z21]
    return [dict create r1 [expr {[dict get $r z11] - $r3}] r2 [expr {[dict get $r z22] - $r3}] r3 $r3]
}

# caps: dict cp1 ct cp2 (F) from the AC result dict Y and resistors R.
proc dr::attfit::caps {y r} {
    variable f_ac; variable pi
    set w  [expr {2 * $pi * $f_ac}]
    set g1 [expr {1.0 / [dict get $r r1]}]
    set g2 [expr {1.0 / [dict get $r r2]}]
    set y11i [dict get $y y11i]; set y22i [dict get $y y22i]
    set y21r [dict get $y y21r]; set y21i [dict get $y y21i]
    set m2 [expr {$y21r * $y21r + $y21i * $y21i}]
    if {$m2 == 0} {error "att_fit: Y21 is zero (p1 and p2 not connected?)"}
    set ct  [expr {$g1 * $g2 * $y21i / ($w * $m2)}]
    set cp1 [expr {($y11i - $g1 / $g2 * $y21i) / $w}]
    set cp2 [expr {($y22i - $g2 / $g1 * $y21i) / $w}]
    # a negative value is fit noise of a near-zero cap: clamp at 0
    return [dict create cp1 [expr {max(0.0, $cp1)}] ct [expr {max(0.0, $ct)}] cp2 [expr {max(0.0, $cp2)}]]
}

# fit_all: runs the decks in DIR and returns the parameter dict.
proc dr::attfit::fit_all {d cell net dir} {
    variable temps
    set decks {}
    foreach t $temps {
        set deck [file join $dir dc_$t.cir]
        dr::msim::write $deck [dc_deck $d $cell $net $t]
        lappend decks $deck
    }
    set acdeck [file join $dir ac.cir]
    dr::msim::write $acdeck [ac_deck $d $cell $net]
    lappend decks $acdeck
    set res [dr::msim::run_many $decks]
    set tn $dr::msim::T0c
    set rt [dict create]
    foreach t $temps {dict set rt $t [resistors [dict get $res [file join $dir dc_$t.cir]]]}
    set p [dict create]
    set r27 [dict get $rt $tn]
    foreach k {r1 r2 r3} {
        set xy {}
        foreach t $temps {lappend xy [list [expr {$t - $tn}] [dict get $rt $t $k]]}
        lassign [dr::msim::linfit $xy] slope
        dict set p $k [dict get $r27 $k]
        dict set p tc$k [expr {$slope / [dict get $r27 $k]}]
    }
    set p [dict merge $p [caps [dict get $res $acdeck] $r27]]
    dict set p tnomc $tn
    # information only (underscore keys stay out of the modelcard)
    foreach t $temps {
        foreach k {r1 r2 r3} {dict set p _${k}_$t [dict get $rt $t $k]}
    }
    dict set p _y [dict get $res $acdeck]
    return $p
}

# modelcard: .model line and wrapper subcircuit with the cell's pins.
proc dr::attfit::modelcard {d cell p} {
    set pins [dr::pins::names $d]
    if {$pins ne {p1 p2 gnd}} {error "att_fit: cell pins '$pins', daisy_att needs p1 p2 gnd"}
    set ps {}
    dict for {k v} $p {if {![string match _* $k]} {lappend ps "$k=[format %.6g $v]"}}
    set t "* $cell behavioural model (blocks/atten/model/daisy_att.va), fitted by blocks/atten/model/fit.tcl\n"
    append t ".model ${cell}_va daisy_att [join $ps]\n"
    append t ".subckt ${cell}_model [join $pins]\n"
    append t "N1 p1 p2 gnd ${cell}_va\n.ends ${cell}_model\n"
    return $t
}
