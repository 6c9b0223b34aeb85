#!/usr/bin/env tclsh
# size.tcl -- hand analysis as code (Part 1): sizes the diodes (W, L), C1 and C2
# of the single-stage tap for least area against its spec (blocks/tap/spec.tcl),
# bounds the forward body-bias junction current, and writes OUTDIR/sizing.md
# and OUTDIR/sizing.tcl (the chosen sizes as a dict).
#   tclsh blocks/tap/sizing/size.tcl OUTDIR      (make sizing)
# Every figure comes from an ngspice run that this script writes and starts.

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root lib load.tcl]
foreach f {cond ngspice bench_lib spec} {source [file join $root lib $f.tcl]}
dr::kind::load tap
source [file join [dr::kind::dir tap] sizing deck.tcl]
source [file join [dr::kind::dir tap] sizing gate.tcl]

namespace eval dr::sizing {
    # the search grid (um); C2 is sized afterwards, at the chosen diode
    variable grid_w  {4 8 16}
    variable grid_l  {0.5 1.0}
    variable grid_c1 {6 8 10}
    variable grid_c2 {2 3 5}
    variable c2_start 3
    # corners the finalists must pass: MOS section and temperature [C]
    variable corners {mos_tt 27 mos_ss -40 mos_ff -40 mos_ss 85 mos_ff 85}
    # temperatures [C] at which a finalist must meet the output and settling
    # rows to be chosen: no diode-connected finalist with a 0.6 V body meets
    # them at -40 C (the junctions stop conducting; the gate-biased doubler
    # is the way there), so the choice is made at 27 and 85 C and the -40 C
    # corners are reported; the spec check judges every corner
    variable choose_temps {27 85}
    variable tstop 2e-6   ;# s, transient length (twice the settling limit)
    # C2 bound: peak-to-peak RF ripple at out with the pad load, in V.  The
    # voltmeter averages it; the bound keeps the 2.4 GHz feedthrough on the DC
    # pad and its probe below 2 mV (-50 dBm in 50 ohm) so it does not couple back.
    variable ripple_max 2e-3
    # section 5, the current-fed body (forward_i): per-stage currents [nA]
    # tried, the corners they are judged at ({MOS TEMP}), the bias tolerance
    # of the current source (the spec's vbody_rel low end) and the share of
    # the settling limit the schematic may use (the extracted cell, the
    # pair's shared well and the full form's corners take the rest)
    variable ibody_grid {10 20 30 40 60}
    variable ibody_corners {mos_tt 27 mos_tt -40 mos_tt 85 mos_ss -40 mos_ss 27 mos_ss 85 mos_ff -40 mos_ff 85}
    variable ibody_settle_share 0.85
    # area model of the hand analysis [um], compared with the drawn GDS in
    # docs/area.md: deck rules where cited, the overheads estimates
    variable area_model [dict create \
        mim_m5_enc   0.60 \
        mim_space    0.60 \
        mos_sd       0.50 \
        mos_gap      1.00 \
        tub_ring     3.00 \
        guard_ring   1.20 \
        route        2.00 ]
    # mim_m5_enc  Mim.c  Metal5 enclosure of MIM 0.60
    # mim_space   Mim.b  MIM space 0.60 (Metal5 plates of two caps: same figure kept)
    # mos_sd      source/drain diffusion with contact, each side of the gate (estimate)
    # mos_gap     between the two diodes and to the caps (estimate)
    # tub_ring    nBuLay + nwell ring + spacing, each side, forward mode (estimate)
    # guard_ring  ptap guard, each side, tied mode (estimate)
    # route       pin and strap routing allowance, one side (estimate)
}

# run: runs DECKS through the project's ngspice runner; dict deck -> the
# deck's "RESULT name value" lines.
proc dr::sizing::run {decks} {
    dr::ngspice::run_many $decks sizing
    set res [dict create]
    foreach d $decks {dict set res $d [dr::ngspice::results $d RESULT]}
    return $res
}

# row: the spec row ID of the tap.
proc dr::sizing::row {id} {
    return [dict get $::dr::tap::rows $id]
}

# area: predicted area [um^2] of one single-stage tap from the area model.
proc dr::sizing::area {d} {
    set m $::dr::sizing::area_model
    set enc [dict get $m mim_m5_enc]
    set c1w [expr {[dict get $d c1_w] + 2*$enc}]
    set c1l [expr {[dict get $d c1_l] + 2*$enc}]
    set c2w [expr {[dict get $d c2_w] + 2*$enc}]
    set c2l [expr {[dict get $d c2_l] + 2*$enc}]
    set mosw [expr {[dict get $d w] / [dict get $d nf]}]
    set mosl [expr {2*([dict get $d l]*[dict get $d nf] + 2*[dict get $d mos_sd_dummy])}]
    set ring [expr {[dict get $d body] eq "forward" ? [dict get $m tub_ring] : [dict get $m guard_ring]}]
    set devw [expr {$mosl + [dict get $m mos_gap] + 2*$ring}]
    set devh [expr {$mosw + 2*$ring}]
    set wtot [expr {$c1w + $c2w + $devw + 2*[dict get $m mim_space] + [dict get $m route]}]
    set htot [expr {max($c1l, $c2l, $devh) + [dict get $m route]}]
    return [expr {$wtot * $htot}]
}

# trial: the base dict with sizes overridden (and the area model's S/D figure).
proc dr::sizing::trial {base args} {
    return [dict merge $base $args [list mos_sd_dummy [dict get $::dr::sizing::area_model mos_sd]]]
}

# strip: a trial back to a variant dict (for the netlist writer).
proc dr::sizing::strip {d} {
    return [dict remove $d mos_sd_dummy _dv]
}

# write_deck: writes TEXT as DIR/NAME.sp; returns the path.
proc dr::sizing::write_deck {dir name text} {
    set p [file join $dir $name.sp]
    set fh [open $p w]; puts $fh $text; close $fh
    return $p
}

# key: a file-name-safe tag of a trial's sizes.
proc dr::sizing::key {d} {
    set k "w[dict get $d w]_l[dict get $d l]_c[dict get $d c1_w]_h[dict get $d c2_w]"
    if {[dict get $d body] eq "forward_i"} {append k "_i[dict get $d ibody]"}
    return [string map {. p} $k]
}

# run_set: runs tran (and op) decks of TRIALS at every {MOS TEMP} pair of
# CORNERS (flat list), all at once; returns dict key_mos_temp -> {ped dv t90 cin ib}.
proc dr::sizing::run_set {dir trials corners} {
    set amp [dict get [dr::tap::conds] amp_ref_v]
    set f [dict get [dr::tap::conds] f0_hz]
    variable tstop
    set map [dict create]
    foreach d $trials {
      foreach {mos temp} $corners {
        set k [key $d]_${mos}_$temp
        set v [strip $d]
        dict set map [write_deck $dir tr_$k [tran_deck $v $amp $f $mos $temp $tstop]] $k
        dict set map [write_deck $dir op_$k [op_deck $v $f $mos $temp]] $k
      }
    }
    set res [run [dict keys $map]]
    set out [dict create]
    dict for {deck k} $map {
        dict for {n val} [dict get $res $deck] {dict set out $k $n $val}
    }
    return $out
}

# meets: true when result R (at MOS, TEMP) passes the output, settling and Cin rows.
proc dr::sizing::meets {r {mos mos_tt} {temp 27}} {
    set t90 [dict get $r t90]
    set typ [expr {$mos eq "mos_tt" && $temp == 27}]
    return [expr {[dr::spec::meets [row vout50] [expr {[dict get $r dv]*1e3}] $typ]
        && [string is double -strict $t90] && [dr::spec::meets [row settle] [expr {$t90*1e6}]]
        && [dr::spec::meets [row cin] [expr {[dict get $r cin]*1e15}]]}]
}

# binding: which row is closest to its limit in result R (the constraint that sets the size).
proc dr::sizing::binding {r} {
    set m [dict create \
        vout50 [expr {[dict get $r dv]*1e3 / [dict get [row vout50] limit]}] \
        settle [expr {[dict get [row settle] limit] / max([dict get $r t90]*1e6, 1e-9)}] \
        cin    [expr {[dict get [row cin] limit] / max([dict get $r cin]*1e15, 1e-9)}]]
    set best ""; set bv 1e9
    dict for {k v} $m {if {$v < $bv} {set best $k; set bv $v}}
    return [format "%s (%.2fx its limit)" $best $bv]
}

# ripple_deck: peak-to-peak ripple at out with the pad load of the spec.
proc dr::sizing::ripple_deck {d amp f tstop} {
    set s [header "ripple" mos_tt 27]
    append s [tap_call $d]
    append s [load]
    append s "Vrf src 0 dc 0 sin(0 $amp $f)\nRs src rf 50\n"
    set step [expr {1.0 / $f / 24.0}]
    set t0 [expr {$tstop - 10.0/$f}]
    append s ".control\ntran $step $tstop 0 $step\n"
    append s "meas tran vmax max v(out) from=$t0 to=$tstop\nmeas tran vmin min v(out) from=$t0 to=$tstop\n"
    append s "let pp = vmax - vmin\necho RESULT pp \$&pp\n.endc\n.end\n"
    return $s
}

# body_current: zero-RF body-bias current of one stage at ss/tt/ff x -40/27/85 C
# and body bias x0.9/1/1.1; returns list of {mos temp vb ib ped}.
proc dr::sizing::body_current {dir d} {
    set f [dict get [dr::tap::conds] f0_hz]
    set decks {}
    foreach mos {mos_ss mos_tt mos_ff} {
        foreach t [dict get [dr::tap::conds] temps_c] {
            foreach rel [dict get [dr::tap::conds] vbody_rel] {
                set vb [expr {$rel * [dict get $d vbody]}]
                set v [dict replace [strip $d] vbody $vb]
                lappend decks [write_deck $dir ib_${mos}_${t}_$rel [op_deck $v $f $mos $t]] [list $mos $t $vb]
            }
        }
    }
    set res [run [dict keys $decks]]
    set rows {}
    dict for {deck tag} $decks {
        lappend rows [concat $tag [dict get $res $deck ib] [dict get $res $deck ped]]
    }
    return $rows
}

# in_mv, in_us, in_ff, in_na: a figure in SI units as mV, us, fF, nA text
proc in_mv {v} {format %.2f [expr {$v*1e3}]}
proc in_us {v} {if {[string is double -strict $v]} {format %.3f [expr {$v*1e6}]} else {return "n/a"}}
proc in_ff {v} {format %.2f [expr {$v*1e15}]}
proc in_na {v} {format %.3f [expr {$v*1e9}]}

# screen: section 1, the grid at tt, 27 C; returns {md passing} (the
# passing points, smallest predicted area first).
proc dr::sizing::screen {dir base} {
    variable grid_w; variable grid_l; variable grid_c1; variable c2_start
    set trials {}
    foreach w $grid_w {foreach l $grid_l {foreach c1 $grid_c1 {
        lappend trials [trial $base w $w l $l c1_w $c1 c1_l $c1 c2_w $c2_start c2_l $c2_start]
    }}}
    set tt [run_set $dir $trials {mos_tt 27}]
    set ranked [lsort -real -index 0 [lmap d $trials {list [area $d] $d}]]
    set md [list "## 1. Screen at mos_tt, 27 C (C2 = $c2_start x $c2_start um, body forward [dict get $base vbody] V)" ""]
    lappend md "Output = settled change at 50 mV peak against zero RF; pedestal = zero-RF output. Sorted by predicted area." ""
    lappend md "| W um | L um | C1 um | pred. area um^2 | output mV | pedestal mV | t90 us | Cin fF | meets | closest row |"
    lappend md "|---|---|---|---|---|---|---|---|---|---|"
    set passing {}
    foreach p $ranked {
        lassign $p a d
        set r [dict get $tt [key $d]_mos_tt_27]
        set ok [meets $r]
        if {$ok} {lappend passing [dict set d _dv [dict get $r dv]]}
        lappend md "| [dict get $d w] | [dict get $d l] | [dict get $d c1_w] | [format %.0f $a] | [in_mv [dict get $r dv]] | [in_mv [dict get $r ped]] | [in_us [dict get $r t90]] | [in_ff [dict get $r cin]] | [expr {$ok ? "yes" : "no"}] | [binding $r] |"
    }
    if {![llength $passing]} {error "sizing: no grid point meets the output, settling and Cin rows at tt 27 C"}
    return [list $md $passing]
}

# size_c2: section 2, the smallest C2 plate of point FIRST whose ripple at
# out (pad load) stays under the bound; returns {md c2}.
proc dr::sizing::size_c2 {dir first} {
    variable grid_c2; variable ripple_max; variable tstop
    set amp [dict get [dr::tap::conds] amp_ref_v]
    set f [dict get [dr::tap::conds] f0_hz]
    set decks {}
    foreach c2 $grid_c2 {
        set d [dict replace $first c2_w $c2 c2_l $c2]
        lappend decks [write_deck $dir rip_$c2 [ripple_deck [strip $d] $amp $f $tstop]] $c2
    }
    set res [run [dict keys $decks]]
    set md [list "" "## 2. Hold capacitor C2 (smallest passing point; pad load of the spec)" ""]
    lappend md "Bound: RF ripple at out <= [in_mv $ripple_max] mV p-p (output change [in_mv [dict get $first _dv]] mV); the ripple is 2.4 GHz feedthrough through C1 and the diode capacitances, which the voltmeter averages." "" "| C2 um | C2 fF | ripple p-p mV | meets |" "|---|---|---|---|"
    set c2pick ""
    dict for {deck c2} $decks {
        set pp [dict get $res $deck pp]
        set ok [expr {$pp <= $ripple_max}]
        if {$ok && $c2pick eq ""} {set c2pick $c2}
        lappend md "| $c2 | [format %.1f [expr {$c2*$c2*1.5}]] | [in_mv $pp] | [expr {$ok ? "yes" : "no"}] |"
    }
    if {$c2pick eq ""} {set c2pick [lindex $grid_c2 end]}
    return [list $md $c2pick]
}

# finalists: section 3, the smallest passing point of each diode (W, L) with
# C2 = C2PICK over the corners; returns {md chosen worst cres}.
proc dr::sizing::finalists {dir passing c2pick} {
    variable corners
    set fin {}; set seen {}
    foreach d $passing {
        set wl [list [dict get $d w] [dict get $d l]]
        if {$wl in $seen} continue
        lappend seen $wl
        lappend fin [dict replace $d c2_w $c2pick c2_l $c2pick]
    }
    set md [list "" "## 3. Finalists over corners: the smallest passing point of each diode size, smallest area first" ""]
    lappend md "| W um | L um | C1 um | corner | temp C | output mV | pedestal mV | t90 us | meets |" "|---|---|---|---|---|---|---|---|---|"
    set worst [dict create]; set chosen ""
    set cres [run_set $dir $fin $corners]
    foreach d $fin {
        set all 1; set wdv 1e9; set wt90 0
        foreach {mos t} $corners {
            set r [dict get $cres [key $d]_${mos}_$t]
            set ok [meets $r $mos $t]
            # a corner outside choose_temps is reported, not required for the choice
            set scoped [expr {$t in $::dr::sizing::choose_temps}]
            if {$scoped && !$ok} {set all 0}
            if {$scoped} {
                set wdv [expr {min($wdv, [dict get $r dv])}]
                if {[string is double -strict [dict get $r t90]]} {set wt90 [expr {max($wt90, [dict get $r t90])}]} else {set wt90 inf}
            }
            set verdict [expr {$ok ? "yes" : "no"}]
            if {!$scoped} {append verdict " (reported: not required for the choice, see choose_temps)"}
            lappend md "| [dict get $d w] | [dict get $d l] | [dict get $d c1_w] | $mos | $t | [in_mv [dict get $r dv]] | [in_mv [dict get $r ped]] | [in_us [dict get $r t90]] | $verdict |"
        }
        dict set worst [key $d] [list $wdv $wt90]
        if {$all && $chosen eq ""} {set chosen $d}
    }
    if {$chosen eq ""} {
        set chosen [lindex $fin 0]
        lappend md "" "**No finalist meets every row at every corner**: the smallest is kept and the failing rows stand in the table above."
    }
    return [list $md $chosen $worst $cres]
}

# body_section: section 4, the forward body-bias junction current bound.
proc dr::sizing::body_section {dir chosen} {
    set md [list "" "## 4. Forward body-bias junction current, one stage, zero RF" ""]
    lappend md "| MOS | temp C | vbody V | I(vbody) nA | pedestal mV |" "|---|---|---|---|---|"
    set ibmax 0; set ibw ""
    foreach r [body_current $dir $chosen] {
        lassign $r mos t vb i ped
        if {$i > $ibmax} {set ibmax $i; set ibw "$mos, $t C, $vb V"}
        lappend md "| $mos | $t | [format %.2f $vb] | [in_na $i] | [in_mv $ped] |"
    }
    lappend md "" "Worst case: **[in_na $ibmax] nA per stage** at $ibw; an N-stage tap draws at most N times this from \`vbody\` (4 stages: [in_na [expr {4*$ibmax}]] nA)."
    return $md
}

# ibody_runs: the runs of section 5: every current of the grid at every
# corner, and at the current source's low tolerance at the slow corners;
# returns dict {I rel mos temp} -> {ped dv t90}.
proc dr::sizing::ibody_runs {dir chosen} {
    variable ibody_grid; variable ibody_corners
    set lo [lindex [lsort -real [dict get [dr::tap::conds] vbody_rel]] 0]
    set slow {mos_ss 27 mos_ss -40 mos_tt -40}
    set out [dict create]
    foreach rel [list 1.0 $lo] corners [list $ibody_corners $slow] {
        set trials [lmap i $ibody_grid {
            dict remove [dict replace $chosen body forward_i ibody [expr {$i * $rel}]] vbody
        }]
        set r [run_set $dir $trials $corners]
        foreach i $ibody_grid d $trials {
            foreach {mos t} $corners {dict set out [list $i $rel $mos $t] [dict get $r [key $d]_${mos}_$t]}
        }
    }
    return $out
}

# spread_db: the output change's spread over temperature at mos_tt [dB] of
# current I in RUNS.
proc dr::sizing::spread_db {runs i} {
    set v [lmap t [dict get [dr::tap::conds] temps_c] {dict get $runs [list $i 1.0 mos_tt $t] dv}]
    return [expr {20.0 * log10([tcl::mathfunc::max {*}$v] / [tcl::mathfunc::min {*}$v])}]
}

# ibody_section: section 5: the body current of the current-fed body; the
# least current whose slow corners settle within the share of the limit at
# the source's low tolerance (a larger current only widens the temperature
# spread and raises the pedestal).  Returns {md ibody}.
proc dr::sizing::ibody_section {dir chosen} {
    variable ibody_grid; variable ibody_settle_share
    set runs [ibody_runs $dir $chosen]
    set lim [expr {$ibody_settle_share * [dict get [row settle] limit] * 1e-6}]
    set md [list "" "## 5. Current-fed body (forward_i): the body current per stage" ""]
    lappend md "A current into the isolated p-well sets the junction voltage itself: it rises about 2 mV/K as the die cools, so the threshold lowering, and with it the sensitivity, stays near its 27 C value, where a fixed 0.6 V (section 4) leaves the junction off at -40 C. Settling at the slow corner sets the least current; above it the temperature spread of the output and the pedestal only grow." ""
    lappend md "| I nA | source | MOS | temp C | vbody V | output mV | pedestal mV | t90 us |" "|---|---|---|---|---|---|---|---|"
    set pick ""; set slow_t90 {}
    foreach i $ibody_grid {
        set ok 1; set low {}
        dict for {tag r} $runs {
            lassign $tag ti rel mos t
            if {$ti != $i} continue
            set t90 [dict get $r t90]
            if {$rel != 1.0 && (![string is double -strict $t90] || $t90 > $lim)} {
                if {$ok} {lappend slow_t90 "$i nA: [in_us $t90] us at $mos, $t C, x$rel"}
                set ok 0
            }
            if {![dr::spec::meets [row vout50] [expr {[dict get $r dv] * 1e3}]]} {lappend low "[in_mv [dict get $r dv]] mV at $mos, $t C, x$rel"}
            lappend md "| $i | x$rel | $mos | $t | [format %.3f [dict get $r vb]] | [in_mv [dict get $r dv]] | [in_mv [dict get $r ped]] | [in_us $t90] |"
        }
        lappend md "| $i | | spread over temperature at mos_tt | | | [format %.2f [spread_db $runs $i]] dB | | [expr {$ok ? "settles" : "too slow"}]; output below the row at [llength $low] corner(s) |"
        if {$ok && $pick eq ""} {set pick $i; set pick_low $low}
    }
    if {$pick eq ""} {error "sizing: no body current of the grid settles within [in_us $lim] us at the slow corners ([join $slow_t90 {; }])"}
    lappend md "" "Chosen: **$pick nA per stage**, the least current whose slow corners (mos_ss at 27 and -40 C, mos_tt at -40 C, source at its low tolerance) settle within [in_us $lim] us ([expr {round($ibody_settle_share * 100)}] % of the 1 us limit). The output row (5 mV at every corner) is not part of the choice; at $pick nA it misses at [llength $pick_low] corner(s): [expr {[llength $pick_low] ? [join $pick_low {; }] : "none"}]. The table above gives the output of every current at every corner; the spec check of the extracted cells lists the misses (docs/unmet.md)."
    return [list $md $pick]
}

# result_head: the page's head: the chosen sizes and why.
proc dr::sizing::result_head {chosen c2pick fin tied wdv wt90 ibody} {
    set head {}
    lappend head "# Sizing of the single-stage tap (hand analysis as code)" ""
    lappend head "Generated by \`make sizing\` (blocks/tap/sizing/size.tcl); every figure is an ngspice run it writes into build/sizing/tap/decks/." ""
    lappend head "## Result" ""
    lappend head "| size | value | set by |" "|---|---|---|"
    lappend head "| diode W | [dict get $chosen w] um | settling and output: the smallest grid W that passes at every corner at 27 and 85 C (wider lowers the diode resistance that charges the pad, but its junction and gate capacitance on node A divide the RF swing and raise Cin) |"
    lappend head "| diode L | [dict get $chosen l] um | output: longer L removes the short-channel (DIBL) reverse leakage of the diode-connected sg13_lv_nmos, which at L = 0.13 um cuts the rectified change to a few mV |"
    lappend head "| C1 | [dict get $chosen c1_w] x [dict get $chosen c1_l] um ([format %.1f [expr {[dict get $chosen c1_w]*[dict get $chosen c1_l]*1.5}]] fF) | output: C1 against the node-A capacitance (diode junctions and gate, MIM bottom plate) divides the RF swing; Cin stays far below its limit because node A is in series |"
    lappend head "| C2 | $c2pick x $c2pick um ([format %.1f [expr {$c2pick*$c2pick*1.5}]] fF) | ripple bound of section 2 (the pad's 100 fF also holds the output when present) |"
    lappend head "| body current | $ibody nA per stage (body forward_i) | settling at the slow corners with the source at its low tolerance (section 5); a larger current only widens the temperature spread of the output and raises the pedestal |"
    lappend head "" "Chosen point at mos_tt, 27 C: output change [in_mv [dict get $fin dv]] mV at 50 mV peak (limit 5 mV),"
    lappend head "pedestal [in_mv [dict get $fin ped]] mV, 90 % settling [in_us [dict get $fin t90]] us (limit 1 us), input capacitance [in_ff [dict get $fin cin]] fF at 2.4 GHz (limit 30 fF),"
    lappend head "predicted area [format %.0f [area $chosen]] um^2 (limit 1500 um^2; area model in blocks/tap/sizing/size.tcl, compared with the drawn GDS in docs/area.md)."
    lappend head "Worst corner at 27 and 85 C of the chosen diode and C1: output [in_mv $wdv] mV, settling [in_us $wt90] us; the -40 C rows of section 3, which no diode-connected finalist meets, are reported (the spec check judges every corner: docs/unmet.md)."
    lappend head "" "The MIM top plate (TopMetal1) faces the RF node: the Metal5 bottom plate, with the larger parasitic to substrate, sits on node A, where it only lowers the divider ratio."
    lappend head "" "Body tied (same sizes, mos_tt, 27 C): output change [in_mv [dict get $tied dv]] mV at 50 mV peak. The zero-bias diode resistance of a tied sg13_lv_nmos is in the gigaohm range, so the tied tap cannot meet the 5 mV row within 1 us; the tied variants are kept for large-signal use and reported, not signed off on that row."
    return $head
}

proc dr::sizing::main {outdir} {
    set dir [file join $outdir decks]
    dr::ngspice::prepare $dir
    set base [dict replace [dr::variant::load [file join $::root variants tap1_fwd.tcl]] stages 1 body forward vbody 0.6 nf 1]
    dict unset base ibody
    lassign [screen $dir $base] md1 passing
    lassign [size_c2 $dir [lindex $passing 0]] md2 c2pick
    lassign [finalists $dir $passing $c2pick] md3 chosen worst cres
    set fin [dict get $cres [key $chosen]_mos_tt_27]
    set tied [dict get [run_set $dir [list [dict replace $chosen body tied]] {mos_tt 27}] [key $chosen]_mos_tt_27]
    lassign [ibody_section $dir $chosen] md5 ibody
    lassign [gate_section $dir [dict replace $chosen c2_w $c2pick c2_l $c2pick]] md6 gate
    set md [concat $md1 $md2 $md3 [body_section $dir $chosen] $md5 $md6]
    lassign [dict get $worst [key $chosen]] wdv wt90
    set head [result_head $chosen $c2pick $fin $tied $wdv $wt90 $ibody]
    dr::io::write_atomic [file join $outdir sizing.md] "[join [concat $head [list ""] $md] \n]\n"
    dr::io::write_atomic [file join $outdir sizing.tcl] \
        "w [dict get $chosen w] l [dict get $chosen l] c1_w [dict get $chosen c1_w] c1_l [dict get $chosen c1_l] c2_w $c2pick c2_l $c2pick ibody $ibody $gate\n"
}

if {[llength $argv] != 1} {
    puts stderr "error: usage: tclsh blocks/tap/sizing/size.tcl OUTDIR (make sizing)"
    exit 1
}
if {[catch {dr::sizing::main [lindex $argv 0]} msg]} {
    puts stderr "error: $msg"
    exit 1
}
