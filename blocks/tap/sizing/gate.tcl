# gate.tcl -- section 6 of the hand analysis: the gate-biased doubler (bias
# gate).  Diode connection sets each diode's conduction by its threshold,
# which rises a decade per 60 mV in the cold; a gate bias from a replica
# diode fed Iref sets it by the current: a weak-inversion device with a
# fixed gate is a diode on its source terminal whose saturation current is
# about Iref, so the diode resistance is about 2 n V_T / Iref at every
# corner.  This section sizes, at the chosen diode and C1:
#   Cc    the smallest plate whose coupling of node a to M2's gate at f0
#         reaches coupling_min (the gate follows a; the rest of its
#         capacitance is M2's gate and the rhigh stripes');
#   rhigh the shortest stripes (two in series) whose coupling at 1 GHz,
#         the band's low edge where their high-pass with the gate's
#         capacitance bites, is within flat_share of the grid's best
#         (longer stripes add their own capacitance to the gate), at the
#         typical corner and where the stripes' resistance is lowest;
#   Cd    the smallest plate that keeps the bias node's share of node a's
#         swing under ripple_vg at 1 GHz (M1's gate must stay put);
#   Iref  the least current of the grid whose slow cold corner (Iref at its
#         -10 % tolerance) settles within settle_share of the limit, and
#         the output and settling over the corners at the chosen current.

namespace eval dr::sizing {
    variable gate_cc_grid {2.0 2.5 3.0 4.0 5.0}
    variable gate_rg_grid {4.0 8.0 12.0 16.0}
    variable gate_cd_grid {3.0 4.0 5.0 6.0}
    variable gate_iref_grid {10 20 50 100 300}
    variable coupling_min 0.70
    variable flat_share 0.005
    variable ripple_vg 0.05
    # the corner of the rhigh stripes' lowest resistance: {MOS TEMP RES}
    variable rg_low {mos_ff 85 res_bcs}
    variable settle_share 0.5
    # corners of the current choice: {MOS TEMP REL}
    variable gate_corners {mos_ss -40 0.9 mos_tt 27 1.0 mos_ff 85 1.1 mos_ss 85 0.9 mos_ff -40 1.1}
}

# gate_trial: the chosen diode-connected point CHOSEN turned gate-biased,
# with the bias parts ARGS.
proc dr::sizing::gate_trial {chosen args} {
    set d [dict remove [strip $chosen] vbody ibody]
    return [dict merge $d {body tied bias gate iref 50 cc_w 3.0 cd_w 5.0 rg_l 12.0} $args]
}

# gate_couplings: coupling results of trials TS (dict tag -> trial).
proc dr::sizing::gate_couplings {dir ts {corner {mos_tt 27 res_typ}}} {
    set f0 [dict get [dr::tap::conds] f0_hz]
    set map [dict create]
    set ctag [join $corner _]
    dict for {tag d} $ts {dict set map [write_deck $dir cpl_${tag}_$ctag [coupling_deck $d 1e9 $f0 6e9 {*}$corner]] $tag}
    set res [run [dict keys $map]]
    set out [dict create]
    dict for {deck tag} $map {dict set out $tag [dict get $res $deck]}
    return $out
}

# gate_parts: Cc, rhigh length and Cd of CHOSEN; returns {md cc rg cd}.
proc dr::sizing::gate_parts {dir chosen} {
    variable gate_cc_grid; variable gate_rg_grid; variable gate_cd_grid
    variable coupling_min; variable flat_share; variable ripple_vg; variable rg_low
    set ts [dict create]
    foreach c $gate_cc_grid {dict set ts cc$c [gate_trial $chosen cc_w $c]}
    foreach r $gate_rg_grid {dict set ts rg$r [gate_trial $chosen rg_l $r]}
    foreach c $gate_cd_grid {dict set ts cd$c [gate_trial $chosen cd_w $c]}
    set res [gate_couplings $dir $ts]
    # the stripes at their lowest resistance (res_bcs, hot), where their
    # high-pass with the gate's capacitance reaches highest
    set lo [gate_couplings $dir [dict filter $ts key rg*] $rg_low]
    set md [list "| part | size | g/a at 1 GHz | g/a at f0 | g/a at 6 GHz | vg/a at 1 GHz | vg/a at f0 |" "|---|---|---|---|---|---|---|"]
    set cc ""; set rg ""; set cd ""
    set best [tcl::mathfunc::max {*}[lmap v $gate_rg_grid {dict get $res rg$v hg_f1}]]
    set best_lo [tcl::mathfunc::max {*}[lmap v $gate_rg_grid {dict get $lo rg$v hg_f1}]]
    foreach {p grid} [list cc $gate_cc_grid rg $gate_rg_grid cd $gate_cd_grid] {
        foreach v $grid {
            set r [dict get $res $p$v]
            lassign [lmap k {hg_f1 hg_f0 hg_f2 hv_f1 hv_f0} {dict get $r $k}] g1 g0 g2 v1 v0
            lappend md "| [dict get {cc Cc rg rhigh cd Cd} $p] | $v um | [format %.4f $g1] | [format %.4f $g0] | [format %.4f $g2] | [format %.4f $v1] | [format %.4f $v0] |"
            if {$p eq "cc" && $cc eq "" && $g0 >= $coupling_min} {set cc $v}
            if {$p eq "rg"} {
                set l1 [dict get $lo rg$v hg_f1]
                lappend md "| rhigh at [join $rg_low {, }] | $v um | [format %.4f $l1] | [format %.4f [dict get $lo rg$v hg_f0]] | [format %.4f [dict get $lo rg$v hg_f2]] | [format %.4f [dict get $lo rg$v hv_f1]] | [format %.4f [dict get $lo rg$v hv_f0]] |"
                if {$rg eq "" && $g1 >= (1.0 - $flat_share) * $best && $l1 >= (1.0 - $flat_share) * $best_lo} {set rg $v}
            }
            if {$p eq "cd" && $cd eq "" && $v1 <= $ripple_vg} {set cd $v}
        }
    }
    foreach {p v} [list Cc $cc rhigh $rg Cd $cd] {if {$v eq ""} {error "sizing: no $p of the grid meets its bound (section 6)"}}
    return [list $md $cc $rg $cd]
}

# gate_iref: the current choice over GATE_CORNERS; returns {md iref}.
proc dr::sizing::gate_iref {dir chosen cc rg cd} {
    variable gate_iref_grid; variable gate_corners; variable settle_share; variable tstop
    set amp [dict get [dr::tap::conds] amp_ref_v]; set f [dict get [dr::tap::conds] f0_hz]
    set map [dict create]
    foreach i $gate_iref_grid {
        set d [gate_trial $chosen iref $i cc_w $cc rg_l $rg cd_w $cd]
        foreach {mos temp rel} $gate_corners {
            set s [header "gate tran iref=$i" $mos $temp]
            set txt [tran_deck $d $amp $f $mos $temp $tstop]
            # the reference source at its tolerance
            set txt [string map [list "[dr::tap::body_source $d iref 1.0]" "[dr::tap::body_source $d iref $rel]"] $txt]
            dict set map [write_deck $dir gtr_${i}_${mos}_$temp $txt] [list $i $mos $temp $rel]
        }
    }
    set res [run [dict keys $map]]
    set lim [expr {$settle_share * [dict get [row settle] limit] * 1e-6}]
    set md [list "| Iref nA | MOS | temp C | source | output mV | t90 us |" "|---|---|---|---|---|---|"]
    set pick ""
    foreach i $gate_iref_grid {
        set ok 1
        dict for {deck tag} $map {
            lassign $tag ti mos temp rel
            if {$ti != $i} continue
            set r [dict get $res $deck]
            set t90 [dict get $r t90]
            if {![string is double -strict $t90] || $t90 > $lim} {set ok 0}
            if {![dr::spec::meets [row vout50] [expr {[dict get $r dv] * 1e3}]]} {set ok 0}
            lappend md "| $i | $mos | $temp | x$rel | [in_mv [dict get $r dv]] | [in_us $t90] |"
        }
        if {$ok && $pick eq ""} {set pick $i}
    }
    if {$pick eq ""} {error "sizing: no reference current of the grid settles within [in_us $lim] us at every corner (section 6)"}
    return [list $md $pick]
}

# gate_section: section 6; returns {md dict-of-choices}.
proc dr::sizing::gate_section {dir chosen} {
    variable coupling_min; variable flat_share; variable ripple_vg; variable settle_share; variable rg_low
    lassign [gate_parts $dir $chosen] mdp cc rg cd
    lassign [gate_iref $dir $chosen $cc $rg $cd] mdi iref
    set md [list "" "## 6. The gate-biased doubler (bias gate)" ""]
    lappend md "A diode-connected sg13_lv_nmos conducts through its threshold, which rises about a decade of resistance per 60 mV as the die cools; at the slow cold corner the diodes of section 3 no longer charge the pad within the settling limit, and no body bias of sections 4 and 5 fixes that. The gate-biased doubler sets each diode's conduction by a current instead: M1 has its gate on the bias node, which a replica diode MR fed Iref makes; M2's gate follows node a through Cc and sits at the bias node through two rhigh stripes. A weak-inversion device with a fixed gate is a diode on its source terminal whose saturation current is about Iref, so its resistance is about 2 n V_T / Iref at every corner, and no DC current flows at zero RF (the pedestal is nil). Same diode and C1 as section 3; every body on the substrate." ""
    lappend md "Coupling of node a to M2's gate (g/a) and to the bias node (vg/a), ngspice .ac at the zero-RF operating point (mos_tt, 27 C, Iref 50 nA). Cc: the smallest plate with g/a >= $coupling_min at f0; rhigh: the shortest stripes (two in series, w 0.5 um) whose g/a at 1 GHz, the band's low edge, is within [format %.1f [expr {$flat_share * 100}]] % of the grid's best (longer stripes add their own capacitance to the gate), at 27 C and at [join $rg_low {, }], where the stripes' resistance is lowest; Cd: the smallest plate with vg/a <= $ripple_vg at 1 GHz (the other sizes fixed at Cc 3 um, rhigh 12 um, Cd 5 um)." ""
    lappend md {*}$mdp
    lappend md "" "Chosen: **Cc $cc x $cc um, rhigh 2 x $rg um, Cd $cd x $cd um**." ""
    lappend md "The reference current: output change at 50 mV peak and 90 % settling into the pad load, Iref at its tolerance (-10 % at the slow corners, +10 % at the fast). The least current of the grid whose every corner settles within [expr {round($settle_share * 100)}] % of the 1 us limit and meets the output row is chosen; the key's range (iref, 20 to 300 nA) is that bound below and the replica's weak inversion (about a tenth of the specific current of W/L = 8) above." ""
    lappend md {*}$mdi
    lappend md "" "Chosen: **Iref $iref nA**."
    return [list $md [dict create iref $iref cc_w $cc cd_w $cd rg_l $rg]]
}
