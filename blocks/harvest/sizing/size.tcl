#!/usr/bin/env tclsh
# size.tcl -- hand analysis as code of the harvester: the diode (W, L), C1
# and C2 of one stage for least area at the stated point of
# blocks/harvest/spec.tcl (absorbed power, 1 Mohm), judged on the N = 4 cell
# against the spec's own rows; then the chosen leaf at N = 1..4 (the
# amplitude each N needs: why many stages), at the stacked extreme corners,
# and with a forward body bias (why tied).  Writes OUTDIR/sizing.md.
#   tclsh blocks/harvest/sizing/size.tcl OUTDIR      (make sizing)
# Every figure comes from an ngspice run of the harvester's own load bench
# (benches/harvest_tb_load.spice) on a hand-written trial netlist.

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root lib load.tcl]
foreach f {cond ngspice bench_lib spec} {source [file join $root lib $f.tcl]}
dr::kind::source_part harvest benches/bench.tcl

namespace eval dr::hsz {
    # the search grid [um] (square plates), on the N = 4 cell
    variable grid_w  {2 4 8}
    variable grid_l  {0.13 0.5 1.0}
    variable grid_c1 {4 6 8}
    variable grid_c2 {4 6 8}
    variable n_size 4
    # area model [um], fitted to the drawn harvest4 (docs/area.md compares):
    # stage pitch = C1 cell + C2 cell + 2 Metal5 gaps, each cell the MIM plus
    # 2 x Mim.c; height = diode row (W + 0.55) + ring room + the taller cap
    # cell + gnd and rf buses; the gnd column and the shared-plate saving
    variable am [dict create mim_enc 0.6 m5_gap 0.34 dev_extra 0.55 ring_room 0.86 buses 3.19 \
        column 1.56 pair_save 0.2]
    # extraction allowance: the hand netlist has no wiring, so a size must
    # pass its rows after these shifts, measured from the hand netlist to the
    # extracted harvest4 (W 4, L 0.5, C1 = C2 = 6 x 6 um, 2026-12-16):
    # Vout 0.892 -> 0.880 V, PCE 25.2 -> 24.5 %, ripple 46 -> 56 mV once the
    # rf bus no longer passes the output's C2 (70 mV before), Cin 33 -> 58 fF
    # (rf bus and plate parasitics, 6 fF per stage), settling 83 -> 87 ns;
    # each allowance about twice the shift
    variable allow [dict create vout 0.97 pce 0.94 ripple_pct 2.0 cin_per_stage 12e-15 settle 1.1]
}

# area: predicted area [um^2] of the N-stage harvester of trial D.
proc dr::hsz::area {d n} {
    variable am
    set e [expr {2 * [dict get $am mim_enc]}]
    set c1 [expr {[dict get $d c1_w] + $e}]; set c2 [expr {[dict get $d c2_w] + $e}]
    set pitch [expr {$c1 + $c2 + 2 * [dict get $am m5_gap]}]
    set w [expr {$n * $pitch - (($n - 1) / 2) * [dict get $am pair_save] + [dict get $am column]}]
    set h [expr {[dict get $d w] + [dict get $am dev_extra] + [dict get $am ring_room] + max($c1, $c2) + [dict get $am buses]}]
    return [expr {$w * $h}]
}

# trial: the variant dict of sizes W L C1 C2 (plates in um) at N stages.
proc dr::hsz::trial {w l c1 c2 n {body tied}} {
    set t "kind harvest name hsz stages $n w $w l $l nf 1 c1_w $c1 c1_l $c1 c2_w $c2 c2_l $c2 body $body"
    if {$body eq "forward"} {append t " vbody 0.6"}
    set d [dict merge [dict create share yes] $t]
    return [dr::tap::resolve $d]
}

# key: a file-name-safe tag of trial D.
proc dr::hsz::key {d} {
    return [string map {. p} "n[dict get $d stages]_w[dict get $d w]_l[dict get $d l]_c[dict get $d c1_w]_h[dict get $d c2_w]_[dict get $d body]"]
}

# decks: the stated-load decks of trial D at corners CS into DIR/<key>/;
# returns {ctx decks}.
proc dr::hsz::decks {dir d cs} {
    set sub [file join $dir [key $d]]
    dr::ngspice::prepare $sub
    set net [file join $sub trial.spice]
    dr::io::write_atomic $net [dr::netlist::spice $d]
    set ctx [dict create d $d net $net cell [dr::variant::cell $d] out $sub form short \
        F [dict get $::dr::harvest::forms short]]
    set stated [lindex [dr::harvest::cases $::dr::bench::typical] 0]
    set r {}
    foreach c $cs {
        set p [file join $sub load_stated_[dr::bench::corner_name $c].cir]
        set old [expr {[file readable $p] ? [dr::io::slurp $p] : ""}]
        set e [dr::harvest::deck $ctx $c $stated]
        # a deck equal to the one whose complete log is beside it is not re-run
        set done [expr {$old eq [dr::io::slurp $p] && [file readable $p.log]
            && [string match "*RES amp [lindex [dr::harvest::amps $d stated $c] end] *" [dr::io::slurp $p.log]]}]
        lappend r [list load [lindex $e 0] [lrange $e 1 end] $done]
    }
    return [list $ctx $r]
}

# run_trials: every trial of TRIALS at corners CS; dict key -> .dat dict.
proc dr::hsz::run_trials {dir trials cs} {
    set all {}; set each {}
    foreach d $trials {
        lassign [decks $dir $d $cs] ctx r
        lappend each [key $d] $ctx $r
        foreach e $r {if {![lindex $e 3]} {lappend all [lindex $e 1]}}
    }
    if {[llength $all]} {dr::ngspice::run_many $all sizing}
    set out [dict create]
    foreach {k ctx r} $each {
        if {[catch {dr::harvest::parse_load $ctx [lmap e $r {lrange $e 0 2}]} dat]} {set dat [dict create error $dat]}
        dict set out $k $dat
    }
    return $out
}

# fig: figure FIG of result DAT at corner N ("" when missing).
proc dr::hsz::fig {dat fig {n ""}} {
    if {$n eq ""} {set n [dr::bench::typical_name]}
    return [expr {[dict exists $dat $fig $n] ? [dict get $dat $fig $n] : ""}]
}

# allowed: figure FIG of result DAT at corner N after the extraction
# allowance of an NST-stage cell.
proc dr::hsz::allowed {dat fig nst n} {
    variable allow
    set v [fig $dat $fig $n]
    if {$v eq ""} {return ""}
    switch $fig {
        vout - pce - settle {return [expr {$v * [dict get $allow $fig]}]}
        ripple_pct {return [expr {$v + [dict get $allow ripple_pct]}]}
        cin {return [expr {$v + $nst * [dict get $allow cin_per_stage]}]}
    }
    return $v
}

# judged: {ok binding} of result DAT against the N-stage rows that the
# stated-load sweep measures (vout, pce, ripple, settle, cin) at corner N,
# with the extraction allowance.
proc dr::hsz::judged {dat nst {n ""}} {
    set rows [dr::harvest::rows $nst]
    set typ [expr {$n eq "" || [dr::bench::is_typical $n]}]
    set ok 1; set worst ""; set wr 1e9
    # the oxide-stress row (a report row) counts for the sized N at typical:
    # the harvester is sized so that its N = 4 cell keeps the rating
    set ids {vout pce ripple settle cin}
    if {$typ} {lappend ids stress}
    foreach id $ids {
        lassign [lrange [dict get $rows $id from] 1 2] f sc
        set v [allowed $dat $f $nst $n]
        if {$v eq ""} {return [list 0 "$id not measured"]}
        set r [dict get $rows $id]
        set v [expr {$v * $sc}]
        if {![dr::spec::meets [dict replace $r kind [dr::spec::sense $r]] $v $typ]} {set ok 0}
        set lim [dr::spec::limit $r $typ]
        set ratio [expr {[dr::spec::sense $r] eq "min" ? $v / $lim : $lim / max($v, 1e-12)}]
        if {$ratio < $wr} {set wr $ratio; set worst [format "%s (%.2fx its limit)" $id $ratio]}
    }
    return [list $ok $worst]
}

proc in_v {v} {format %.3f $v}
proc in_mv {v} {format %.1f [expr {$v * 1e3}]}
proc in_us {v} {format %.3f [expr {$v * 1e6}]}
proc in_ff {v} {format %.1f [expr {$v * 1e15}]}

# screen: the grid at N = n_size, typical; returns {markdown passing}
# (passing sorted by predicted area).
proc dr::hsz::screen {dir} {
    variable grid_w; variable grid_l; variable grid_c1; variable grid_c2; variable n_size
    set trials {}
    foreach w $grid_w {foreach l $grid_l {foreach c1 $grid_c1 {foreach c2 $grid_c2 {
        lappend trials [trial $w $l $c1 $c2 $n_size]
    }}}}
    set res [run_trials $dir $trials [list $::dr::bench::typical]]
    variable allow
    set md [list "## 1. Grid at N = $n_size, typical (mos_tt, cap_typ, 27 C), stated point" ""]
    lappend md "Figures of the hand netlist; the verdict applies the extraction allowance first (Vout x [dict get $allow vout], PCE x [dict get $allow pce], ripple + [dict get $allow ripple_pct] points, Cin + [expr {[dict get $allow cin_per_stage] * 1e15}] fF per stage, settling x [dict get $allow settle]; measured shifts in size.tcl)." ""
    lappend md "| W um | L um | C1 um | C2 um | Vout V | PCE % | ripple mV | settling us | Cin fF | diode reverse V | area um^2 (model) | verdict |" "|---|---|---|---|---|---|---|---|---|---|---|---|"
    set pass {}
    foreach d $trials {
        set dat [dict get $res [key $d]]
        set a [area $d $n_size]
        if {[dict exists $dat error]} {lappend md "| [dict get $d w] | [dict get $d l] | [dict get $d c1_w] | [dict get $d c2_w] | - | - | - | - | - | - | [format %.0f $a] | no result: [dict get $dat error] |"; continue}
        lassign [judged $dat $n_size] ok why
        lappend md "| [dict get $d w] | [dict get $d l] | [dict get $d c1_w] | [dict get $d c2_w] | [in_v [fig $dat vout]] | [format %.1f [fig $dat pce]] | [in_mv [fig $dat ripple]] | [in_us [fig $dat settle]] | [in_ff [fig $dat cin]] | [in_v [fig $dat stress]] | [format %.0f $a] | [expr {$ok ? "passes; closest: $why" : "fails: $why"}] |"
        if {$ok} {lappend pass [list $a [expr {-[fig $dat vout]}] $d]}
    }
    return [list $md [lmap e [lsort -real -index 0 [lsort -real -index 1 $pass]] {lindex $e 2}]]
}

# corners: the first of PASSING that also passes the stacked extremes.
proc dr::hsz::corners {dir passing} {
    variable n_size
    set cs [lrange [dr::harvest::corners short] 1 end]
    set md [list "" "## 2. Stacked extreme corners of the smallest passing sizes (N = $n_size)" ""]
    lappend md "| W | L | C1 | C2 | corner | Vout V | PCE % | ripple mV | settling us | verdict |" "|---|---|---|---|---|---|---|---|---|---|"
    foreach d [lrange $passing 0 3] {
        set res [dict get [run_trials $dir [list $d] $cs] [key $d]]
        set all 1
        foreach c $cs {
            set n [dr::bench::corner_name $c]
            lassign [judged $res $n_size $n] ok why
            if {!$ok} {set all 0}
            lappend md "| [dict get $d w] | [dict get $d l] | [dict get $d c1_w] | [dict get $d c2_w] | $n | [in_v [fig $res vout $n]] | [format %.1f [fig $res pce $n]] | [in_mv [fig $res ripple $n]] | [in_us [fig $res settle $n]] | [expr {$ok ? "passes" : "fails: $why"}] |"
        }
        if {$all} {return [list $md $d]}
    }
    error "no size of the grid passes the extreme corners"
}

# stages: the chosen leaf at N = 1..4 and with a forward body (N = n_size).
proc dr::hsz::stages {dir d} {
    variable n_size
    set trials [lmap n {1 2 3 4} {trial [dict get $d w] [dict get $d l] [dict get $d c1_w] [dict get $d c2_w] $n}]
    set fwd [trial [dict get $d w] [dict get $d l] [dict get $d c1_w] [dict get $d c2_w] $n_size forward]
    set res [run_trials $dir [concat $trials [list $fwd]] [list $::dr::bench::typical]]
    set md [list "" "## 3. The chosen leaf at N = 1..4 (typical, stated point)" ""]
    lappend md "| N | source amplitude V pk | 2 x rf peak V (diode reverse) | Vout V | PCE % | input power for 1 V dBm | area um^2 (model) |" "|---|---|---|---|---|---|---|"
    foreach t $trials {
        set r [dict get $res [key $t]]
        lappend md "| [dict get $t stages] | [in_v [fig $r amp]] | [in_v [fig $r stress]] | [in_v [fig $r vout]] | [format %.1f [fig $r pce]] | [format %.2f [fig $r pin_1v]] | [format %.0f [area $t [dict get $t stages]]] |"
    }
    set rt [dict get $res [key [lindex $trials end]]]
    set rf [dict get $res [key $fwd]]
    set pts [dict get $rf sweep [dr::bench::typical_name] stated]
    set ib [dr::harvest::at $pts p [dict get $::dr::harvest::cond p_stated_dbm] ib]
    set pb [expr {0.6 * $ib}]
    set pl [expr {[fig $rf vout] ** 2 / [dict get $::dr::harvest::cond load_ohm]}]
    set pa [expr {1e-3 * 10 ** ([dict get $::dr::harvest::cond p_stated_dbm] / 10.0)}]
    lappend md "" "## 4. Body tied or forward (N = $n_size, same sizes, typical, stated point)" ""
    lappend md "| body | Vout V | PCE of the RF power % | body-bias current uA | PCE counting the 0.6 V bias power % |" "|---|---|---|---|---|"
    lappend md "| tied | [in_v [fig $rt vout]] | [format %.1f [fig $rt pce]] | 0 | [format %.1f [fig $rt pce]] |"
    lappend md "| forward, vbody 0.6 V | [in_v [fig $rf vout]] | [format %.1f [fig $rf pce]] | [format %.3f [expr {$ib * 1e6}]] | [format %.1f [expr {100.0 * $pl / ($pa + max($pb, 0))}]] |"
    # a harvester has no 0.6 V supply: taken from its own output, the bias
    # current costs Vout x I of the load's power
    set pself [expr {$pl - [fig $rf vout] * max($ib, 0)}]
    set ptied [expr {[fig $rt vout] ** 2 / [dict get $::dr::harvest::cond load_ohm]}]
    lappend md "" "A harvester has no 0.6 V supply. Drawn from its own output (through an ideal regulator), the bias current costs Vout x I = [format %.3f [expr {[fig $rf vout] * $ib * 1e6}]] uW of the forward cell's [format %.3f [expr {$pl * 1e6}]] uW into the load, leaving [format %.3f [expr {$pself * 1e6}]] uW against the tied cell's [format %.3f [expr {$ptied * 1e6}]] uW; and the isolated p-well adds its tub ring to every cell. **Body tied.**"
    return [list $md $rt $rf $ib]
}

proc dr::hsz::main {outdir} {
    variable n_size
    set outdir [file normalize $outdir]
    set dir [file join $outdir decks]
    dr::ngspice::prepare $dir
    lassign [screen $dir] md1 passing
    if {![llength $passing]} {
        dr::io::write_atomic [file join $outdir sizing.md] "[join $md1 \n]\n"
        error "no size of the grid passes at typical (the grid: [file join $outdir sizing.md])"
    }
    lassign [corners $dir $passing] md2 d
    lassign [stages $dir $d] md3 rt rf ib
    set k $::dr::harvest::cond
    set head [list "# Sizing of the harvester (hand analysis as code)" "" \
        "Generated by \`make sizing\` (blocks/harvest/sizing/size.tcl); every figure is an ngspice run of blocks/harvest/benches/harvest_tb_load.spice on a hand-written trial netlist (build/sizing/harvest/decks/)." "" \
        "Stated point (blocks/harvest/spec.tcl): [dict get $k p_stated_dbm] dBm absorbed at 2.4 GHz (the available power of a 50-ohm source behind a lossless conjugate match) into [expr {[dict get $k load_ohm] / 1e6}] Mohm; the rows judged here are those of N = $n_size." "" \
        "## Result" "" "| size | value |" "|---|---|" \
        "| diode W | [dict get $d w] um |" "| diode L | [dict get $d l] um |" \
        "| C1 | [dict get $d c1_w] x [dict get $d c1_l] um ([dict get $d c1] fF) |" \
        "| C2 | [dict get $d c2_w] x [dict get $d c2_l] um ([dict get $d c2] fF) |" "" \
        "The least predicted area of the grid that passes every row the stated-load sweep measures, with the extraction allowance, at typical and at the two stacked extreme corners (sections 1-2). Read off the grid:" "" \
        "- At a fixed absorbed power the output hardly depends on C1 and C2: it is set by the diodes' conversion efficiency. The caps set the amplitude the power needs (input impedance) and the ripple." \
        "- C2 is bounded by the ripple row: the RF on node a couples through the diodes' gate-source capacitance onto the hold node, and only C2 divides it down (4 x 4 um leaves 58 to 180 mV pp, section 1); larger C2 holds the load." \
        "- L = 0.13 um loses to the short-channel reverse leakage and the larger gate coupling of the diode-connected sg13_lv_nmos (section 1)." \
        "- Wider diodes convert a little more but load rf (Cin) and couple more RF onto the hold nodes (ripple); the diode's reverse voltage (the oxide rating) falls with a larger input conductance, which a smaller C1 and W raise." \
        "- Section 3: fewer stages need a larger amplitude for the same power, and each diode sees about twice the rf peak in reverse: within the thin-oxide rating (1.32 V) only the many-stage cells stay near it; this is why a harvester uses many stages (spec scope reason stress)." \
        "- Section 4: a forward body converts more of the RF power, but it needs a 0.6 V supply ([format %.3f [expr {$ib * 1e6}]] uA), which a harvester does not have; supplied from its own output it delivers less than the tied cell. Body tied is the harvester's choice." ""]
    dr::io::write_atomic [file join $outdir sizing.md] "[join [concat $head $md1 $md2 $md3] \n]\n"
}

if {[catch {dr::hsz::main [lindex $argv 0]} msg]} {
    puts stderr "error: $msg"
    exit 1
}
