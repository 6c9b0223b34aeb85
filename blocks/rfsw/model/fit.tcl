# fit.tcl -- fits the parameters of daisy_rfsw.va for a switch cell from
# ngspice runs of its netlist (extracted when present), mos_tt / res_typ /
# cap_typ:
#   ron, tcon  DC at -40, 27, 85 C, on (ctl = vctl, ctlb = 0): 1 mA into p1,
#              p2 at 0 V: ron = V(p1) / 1 mA; tc = slope of ron(T) / ron(27 C)
#   rsh, tcsh  DC, off (ctl = 0, ctlb = vctl): 1 mA into p2, p1 open
#   caps       AC at f_ac, 27 C, both ports at 0 V:
#                off: Y21 = -j w coff,  Y11 = j w (cp1 + coff)
#                on:  Y22 = 1/ron + j w (cp2 + coff)
# The loopback kind fits its switch subcell with the same procs (CELL, NET,
# the pin map PM: the cell's pins for p1 p2 ctl ctlb gnd).

namespace eval dr::swfit {
    variable temps {-40 27 85}   ;# C
    variable f_ac  2.4e9         ;# Hz
    variable i_dc  1e-3          ;# A
    variable pi    3.141592653589793
}

# libs: the model sections of the fits and accuracy runs (typical), with
# the 1 Tohm node shunt of the benches (floating rppd body nodes).
proc dr::swfit::libs {{mos mos_tt} {res res_typ}} {
    return ".lib cornerMOShv.lib $mos\n.lib cornerRES.lib $res\n.lib cornerCAP.lib cap_typ\n.option rshunt=1e12\n"
}

# inst: instance line X<name> of CELL with its five pins on nodes P1 P2 C CB (gnd 0).
proc dr::swfit::inst {name cell p1 p2 c cb} {
    return "X$name $p1 $p2 $c $cb 0 $cell\n"
}

# dc_deck: ron and rsh of CELL (netlist NET) at TEMP [C], control VCTL [V].
proc dr::swfit::dc_deck {cell net temp vctl} {
    variable i_dc
    set t "* rfsw fit DC of $cell at $temp C\n[libs].include $net\n.temp $temp\n"
    append t "Vhi hi 0 $vctl\nIa 0 a1 dc $i_dc\n[inst a $cell a1 0 hi 0]"
    append t "Ib 0 b2 dc $i_dc\n[inst b $cell b1 b2 0 hi]"
    append t ".control\nop\nlet ron = v(a1) / $i_dc\nlet rsh = v(b2) / $i_dc\n"
    append t "echo RESULT ron \$&ron\necho RESULT rsh \$&rsh\n.endc\n.end\n"
    return $t
}

# ac_deck: Y11, Y21 off and Y22 on at f_ac, 27 C (real and imaginary parts).
proc dr::swfit::ac_deck {cell net vctl} {
    variable f_ac
    set t "* rfsw fit AC of $cell at $f_ac Hz\n[libs].include $net\n.temp 27\nVhi hi 0 $vctl\n"
    append t "Va1 a1 0 dc 0 ac 1\nVa2 a2 0 dc 0\n[inst a $cell a1 a2 0 hi]"
    append t "Vb1 b1 0 dc 0\nVb2 b2 0 dc 0 ac 1\n[inst b $cell b1 b2 hi 0]"
    append t ".control\nac lin 1 $f_ac $f_ac\n"
    append t "[dr::msim::y_readout {y11 Va1 y21 Va2 y22 Vb2}].endc\n.end\n"
    return $t
}

# fit_all: runs the decks in DIR; returns the parameter dict.
proc dr::swfit::fit_all {cell net dir vctl} {
    variable temps; variable f_ac; variable pi
    set decks {}
    foreach t $temps {
        set p [file join $dir dc_$t.cir]
        dr::msim::write $p [dc_deck $cell $net $t $vctl]
        lappend decks $p
    }
    set acp [file join $dir ac.cir]
    dr::msim::write $acp [ac_deck $cell $net $vctl]
    lappend decks $acp
    set res [dr::msim::run_many $decks]
    set p [dict create]
    foreach k {ron rsh} tk {tcon tcsh} {
        set r27 [dict get $res [file join $dir dc_27.cir] $k]
        set xy [lmap t $temps {list [expr {$t - 27}] [dict get $res [file join $dir dc_$t.cir] $k]}]
        lassign [dr::msim::linfit $xy] slope
        dict set p $k $r27
        dict set p $tk [expr {$slope / $r27}]
    }
    set y [dict get $res $acp]
    set w [expr {2 * $pi * $f_ac}]
    set coff [expr {-[dict get $y y21i] / $w}]
    dict set p coff [expr {max(0.0, $coff)}]
    dict set p cp1 [expr {max(0.0, [dict get $y y11i] / $w - $coff)}]
    dict set p cp2 [expr {max(0.0, [dict get $y y22i] / $w - $coff)}]
    dict set p vth [expr {$vctl / 2.0}]
    dict set p tnomc 27
    dict set p _y $y
    return $p
}

# model_line: the .model line NAME of parameters P (underscore keys are notes).
proc dr::swfit::model_line {name module p} {
    set ps {}
    dict for {k v} $p {if {![string match _* $k]} {lappend ps "$k=[format %.6g $v]"}}
    return ".model $name $module [join $ps]\n"
}

# modelcard: the card of the switch cell CELL: .model and the wrapper
# subcircuit with the cell's pins.
proc dr::swfit::modelcard {d cell p} {
    set pins [dr::pins::names $d]
    set t "* $cell behavioural model (blocks/rfsw/model/daisy_rfsw.va), fitted by blocks/rfsw/model/fit.tcl\n"
    append t [model_line ${cell}_va daisy_rfsw $p]
    append t ".subckt ${cell}_model [join $pins]\nN1 [join $pins] ${cell}_va\n.ends ${cell}_model\n"
    return $t
}
