#!/usr/bin/env tclsh
# att_datasheet.tcl -- renders the datasheet of the T attenuator pad from data:
#   tclsh datasheet/att_datasheet.tcl ?VARIANT? ?OUT.md?     (default att9, docs/datasheet/VARIANT.md)
# Reads: variants/<v>.tcl, dr::netlist::pins, dr::atten (eqs. 1-2, rppd
# geometry), the hand-written netlist build/<v>/<cell>.spice (drawn W x L),
# the extracted build/<v>/<cell>.pex.spice, the limits of benches/att_check.tcl
# (its `namespace eval att` block), build/<v>/area.txt, build/<v>/model/
# params.tcl and accuracy.txt, the tool versions (queried now) and
# $PDK_ROOT/ihp-sg13g2.  Runs benches/att_tb_sparam.spice (1..6 GHz) on both
# netlists at every resistor corner (27 C) and at -40 / 85 C (res_typ) in
# build/<v>/datasheet/.  The page carries no date or timing, so unchanged
# inputs regenerate the same bytes.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model sim.tcl]

lassign $argv VAR OUT
if {$VAR eq ""} {set VAR att9}
set VFILE [file join $root variants $VAR.tcl]
if {![file exists $VFILE]} {puts stderr "error: variant '$VAR' has no variants/$VAR.tcl"; exit 2}
if {$OUT eq ""} {set OUT [file join $root docs datasheet $VAR.md]}

namespace eval ds {
    # the brief's figures for the -9 dB, 50 ohm pad (document 003); checked
    # against eqs. (1), (2) by tests/t_51_atten_values
    variable brief {r1 23.8 r2 23.8 r3 40.6}
    variable temps {-40 85}            ;# C, extra temperatures at res_typ
    variable report_hz {1e9 2.4e9 6e9}
}

# ---- small helpers --------------------------------------------------------------
proc slurp {p} {set fh [open $p]; set t [read $fh]; close $fh; return $t}
proc need {p how} {if {![file readable $p]} {error "missing [string map [list $::root/ {}] $p] ($how)"}}
proc f {x {fmt %.4g}} {
    if {[string is double -strict $x]} {return [format $fmt $x]}
    return $x
}
proc row {cells} {return "| [join [lmap c $cells {string map {| /} $c}] { | }] |\n"}
proc rel {p} {return [string map [list "$::root/" ""] $p]}

# limits: the `namespace eval att {...}` block of benches/att_check.tcl,
# evaluated here so the datasheet keeps the bench's limits (one place).
proc ds::limits {} {
    set src [file join $::root benches att_check.tcl]
    set blk ""; set in 0
    foreach l [split [slurp $src] \n] {
        if {!$in && [string match "namespace eval att \{*" $l]} {set in 1}
        if {$in} {
            append blk $l \n
            if {[info complete $blk]} break
        }
    }
    if {$blk eq ""} {error "[rel $src]: no namespace eval att block with the limits"}
    namespace eval :: $blk
    return $::att::limits
}
proc ds::lim {k} {return [lindex [dict get $::LIMITS $k] 0]}

# drawn: dict rN -> {w l} (um) from the hand-written netlist NET.
proc ds::drawn {net} {
    set g [dict create]
    foreach l [split [slurp $net] \n] {
        if {[regexp -nocase {^XR([123])\s.*\mrppd\M} $l -> n]
            && [regexp {\mw=([0-9.eE+-]+)u} $l -> w] && [regexp {\ml=([0-9.eE+-]+)u} $l -> ll]} {
            dict set g r$n [list $w $ll]
        }
    }
    if {[dict size $g] != 3} {error "[rel $net]: found [dict size $g] of the rppd XR1..XR3 lines"}
    return $g
}

# sweep: |S21|, |S11| over 1..6 GHz of NET at corner RC, TEMP; rows {f il rl}.
proc ds::sweep {d cell net rc temp dir} {
    set tpl [slurp [file join $::root benches att_tb_sparam.spice]]
    set tag [file rootname [file tail $net]]_${rc}_$temp
    set out "$tag.dat"
    set t [string map [list @CORNER@ $rc @DUT@ $net @CALL@ [string trim [dr::msim::xline $d dut $cell]] \
        @Z0@ [dict get $d z0] @OUT@ $out @CELL@ $cell] $tpl]
    if {![regsub {\n\.control} $t "\n.temp $temp\n.control" t]} {error "att_tb_sparam.spice: no .control line"}
    set deck [file join $dir $tag.spice]
    dr::msim::write $deck $t
    file delete -force [file join $dir $out]
    set ::env(OMP_NUM_THREADS) 1
    if {[catch {exec sh -c "cd '$dir' && ngspice -b '[file tail $deck]' >'$tag.log' 2>&1"}]
        || ![file exists [file join $dir $out]]} {
        error "ngspice failed on [rel $deck] (see $tag.log)"
    }
    set rows {}
    foreach r [lrange [dr::msim::read_cols [file join $dir $out]] 1 end] {
        lassign $r fr il rl
        if {![string is double -strict $il]} {error "$out: bad row '$r'"}
        lappend rows [list $fr $il $rl]
    }
    if {[llength $rows] < 2} {error "$out: no data"}
    return $rows
}

# at: column COL of ROWS at frequency F (linear interpolation).
proc ds::at {rows f {col 1}} {
    set prev {}
    foreach r $rows {
        set x [lindex $r 0]
        if {$x >= $f - 1.0} {
            if {$prev eq {} || abs($x - $f) < 1.0} {return [lindex $r $col]}
            set x0 [lindex $prev 0]; set y0 [lindex $prev $col]; set y1 [lindex $r $col]
            return [expr {$y0 + ($y1 - $y0) * ($f - $x0) / ($x - $x0)}]
        }
        set prev $r
    }
    error "frequency $f Hz outside the sweep"
}

# ---- sections -------------------------------------------------------------------
proc sec_head {d cell} {
    global VAR
    set t "# Datasheet: $cell\n\n"
    append t "Generated by `make VARIANT=$VAR datasheet` (datasheet/att_datasheet.tcl) from variants/$VAR.tcl,\n"
    append t "the hand-written and extracted netlists, benches/att_check.tcl (limits) and the model\n"
    append t "of build/$VAR/model/; edit the data, never this page.\n\n"
    append t "-[f [dict get $d atten_db]] dB T attenuator pad in rppd between Z0 = [f [dict get $d z0]] ohm ports (document 003, eqs. 1-2).\n\n"
    append t [row {Key Value}] [row {--- ---}]
    foreach k {attenuator atten_db z0} {append t [row [list $k [dict get $d $k]]]}
    return "$t\n"
}

proc sec_pins {d} {
    set role {p1 "port 1 (Z0 side; the pad is symmetric)" p2 "port 2 (Z0 side)" gnd "ground of R3 and rppd substrate"}
    set t "## Pins\n\nOrder of dr::netlist::pins (the .subckt, the model wrapper dr_<v>_model and daisy_att).\n\n"
    append t [row {# Pin Role}] [row {--- --- ---}]
    set i 0
    foreach p [dr::netlist::pins $d] {
        incr i
        append t [row [list $i $p [expr {[dict exists $role $p] ? [dict get $role $p] : "-"}]]]
    }
    return "$t\n"
}

proc sec_res {d hand params} {
    set v [dr::atten::values [dict get $d atten_db] [dict get $d z0]]
    set rsh [dr::kit::rsh_rppd res_typ]
    set g [ds::drawn $hand]
    set t "## Resistors\n\n"
    append t "Computed: eqs. (1), (2) for [f [dict get $d atten_db]] dB, [f [dict get $d z0]] ohm (dr::atten::values).\n"
    append t "Drawn: rppd W x L of the netlist, R = rsh W/L + 2 heads (dr::atten::rppd_r, rsh_rppd [f $rsh] ohm/sq, res_typ).\n"
    append t "Extracted: the extracted netlist at DC, res_typ (model/att_fit.tcl, build/$::VAR/model/params.tcl); tc = slope over -40..85 C.\n\n"
    append t [row {Resistor Nodes {Brief [ohm]} {Computed [ohm]} {Drawn W x L [um]} {Drawn R [ohm]} {Drawn - computed [%]} {Extracted 27 C [ohm]} {-40 C [ohm]} {85 C [ohm]} {tc [ppm/K]}}]
    append t [row [lrepeat 11 ---]]
    foreach k {r1 r2 r3} nodes {{p1 - t} {t - p2} {t - gnd}} {
        set rc [dict get $v [expr {$k eq "r2" ? "r1" : $k}]]
        lassign [dict get $g $k] w l
        set rd [dr::atten::rppd_r $w $l $rsh]
        append t [row [list [string toupper $k] $nodes [dict get $ds::brief $k] [f $rc] "$w x $l" [f $rd] \
            [f [expr {100.0 * ($rd - $rc) / $rc}] %+.2f] [f [dict get $params $k]] \
            [f [dict get $params _${k}_-40]] [f [dict get $params _${k}_85]] \
            [f [expr {1e6 * [dict get $params tc$k]}] %.1f]]]
    }
    return "$t\n"
}

# sec_loss: sweeps of both netlists; rows per (netlist, corner, temp).
proc sec_loss {d cell hand pex dir} {
    set want [dict get $d atten_db]
    set tol [ds::lim loss_tol]; set fmax [ds::lim flat_max]
    set t "## Loss, flatness and input match\n\n"
    append t "Bench benches/att_tb_sparam.spice: 1 V ac behind [f [dict get $d z0]] ohm on p1, [f [dict get $d z0]] ohm on p2, 1..6 GHz (51 points);\n"
    append t "IL = -20 log10 |S21|, RL = -20 log10 |S11| (worst over the band), flat = max - min IL over 1..6 GHz.\n"
    append t "Limits of benches/att_check.tcl:\n\n"
    append t [row {Limit Value Source}] [row {--- --- ---}]
    dict for {k l} $::LIMITS {
        lassign $l val unit src
        append t [row [list $k "[f $val] $unit" $src]]
    }
    append t "\nLoss margin = [f $tol] - |IL(2.4 GHz) - [f $want]| dB; flatness margin = [f $fmax] - flat dB.\n"
    append t "Gated (PASS/FAIL) at res_typ, 27 C as in att_check; other corners and temperatures are REPORT.\n\n"
    append t [row {Netlist Corner {T [C]} {IL 1 GHz [dB]} {IL 2.4 GHz [dB]} {IL 6 GHz [dB]} {Flat [dB]} {RL [dB]} {S11 2.4 GHz [dB]} {Loss margin [dB]} {Flat margin [dB]} Status}]
    append t [row [lrepeat 12 ---]]
    set runs {}
    foreach rc [dict get $dr::spec::cond res_corners] {lappend runs $rc 27}
    foreach tc $ds::temps {lappend runs res_typ $tc}
    foreach {tag net} [list extracted $pex hand $hand] {
        if {$net eq ""} continue
        foreach {rc tc} $runs {
            set rows [ds::sweep $d $cell $net $rc $tc $dir]
            set ils [lmap r $rows {lindex $r 1}]
            set rls [lmap r $rows {lindex $r 2}]
            set flat [expr {[tcl::mathfunc::max {*}$ils] - [tcl::mathfunc::min {*}$ils]}]
            set l24 [ds::at $rows 2.4e9]
            set ml [expr {$tol - abs($l24 - $want)}]
            set mf [expr {$fmax - $flat}]
            if {$rc eq "res_typ" && $tc == 27} {
                set st [expr {$ml >= 0 && $mf >= 0 ? "PASS" : "FAIL"}]
            } else {
                set st REPORT
            }
            append t [row [list $tag $rc $tc [f [ds::at $rows 1e9] %.3f] [f $l24 %.3f] [f [ds::at $rows 6e9] %.3f] \
                [f $flat %.4f] [f [tcl::mathfunc::min {*}$rls] %.2f] [f [expr {-[ds::at $rows 2.4e9 2]}] %.2f] \
                [f $ml %+.3f] [f $mf %+.3f] $st]]
        }
    }
    return "$t\n"
}

proc sec_area {} {
    set p [file join $::root build $::VAR area.txt]
    need $p "make VARIANT=$::VAR area"
    lassign [slurp $p] a w h
    set t "## Area\n\nBounding box of dr_$::VAR in build/$::VAR/dr_$::VAR.gds (build/$::VAR/area.txt).\n\n"
    append t [row {{Area [um^2]} {Width [um]} {Height [um]}}] [row {--- --- ---}]
    append t [row [list [f $a] [f $w] [f $h]]]
    return "$t\n"
}

proc sec_model {cell params} {
    set p [file join $::root build $::VAR model accuracy.txt]
    need $p "make VARIANT=$::VAR att-model"
    set t "## Behavioural model\n\n"
    append t "model/daisy_att.va (module daisy_att, pins p1 p2 gnd): r1, r2, r3 with linear tc, shunt caps cp1, ct, cp2;\n"
    append t "fitted by model/att_fit.tcl from the [dict get $params _source] netlist; wrapper `.subckt ${cell}_model p1 p2 gnd`\n"
    append t "in build/$::VAR/model/${cell}_model.spice (OSDI: openvaf).\n\n"
    append t [row {Parameter Value}] [row {--- ---}]
    dict for {k v} $params {
        if {[string match _* $k]} continue
        append t [row [list $k [f $v %.6g]]]
    }
    append t "\n|S21| of the model against the extracted netlist in a [f [dict get $::D z0]] ohm system (model/att_accuracy.tcl, build/$::VAR/model/accuracy.txt):\n\n"
    append t [row {Point {T [C]} {f [GHz]} {S21 transistor} {S21 model} {Error [dB]}}] [row [lrepeat 6 ---]]
    set worst ""
    foreach l [split [slurp $p] \n] {
        if {[llength $l] == 9 && ![string match #* $l]} {
            lassign $l n tc fr - vt vm - - e
            append t [row [list $n $tc [f [expr {$fr / 1e9}] %g] [f $vt %.5f] [f $vm %.5f] [f $e %+.5f]]]
        }
        if {[regexp {^worst\s+(\S+)\s+(\S+)} $l -> wn wd]} {set worst "$wn, [f $wd %.5f] dB"}
    }
    if {$worst eq ""} {error "[rel $p]: no worst line"}
    append t "\nWorst point: $worst (limit 0.5 dB, tests/t_41_model_accuracy). The model is typical-only (res_typ).\n\n"
    return $t
}

# version: first line of a tool's output matching RE, or "not found"
proc version {re args} {
    catch {exec {*}$args </dev/null 2>@1} out
    foreach l [split $out \n] {if {[regexp $re $l m]} {return $m}}
    return "not found"
}
proc sec_tools {} {
    set t "## Made with\n\n"
    append t [row {Tool Version}] [row {--- ---}]
    append t [row [list ngspice [version {ngspice-\S+} ngspice -v]]]
    append t [row [list magic [version {^\d+\.\d+\.\d+} magic --version]]]
    append t [row [list klayout [version {KLayout \S+} klayout -v]]]
    append t [row [list openvaf [version {OpenVAF.*} openvaf --version]]]
    append t [row [list tclsh [info patchlevel]]]
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    append t [row [list "PDK path" $kit]]
    set pv ""
    foreach fn {VERSION version.txt .version SOURCES.txt} {
        if {[file readable [file join $kit $fn]]} {set pv "[string trim [slurp [file join $kit $fn]]] ($fn)"; break}
    }
    if {$pv eq "" && [file readable [file join $kit CHANGELOG.md]]} {
        foreach l [split [slurp [file join $kit CHANGELOG.md]] \n] {
            if {[regexp {^## (.*)} $l -> h]} {set pv "no version or commit file; top CHANGELOG.md entry: $h"; break}
        }
    }
    if {$pv eq ""} {set pv "no version file found"}
    append t [row [list "PDK ihp-sg13g2" $pv]]
    return $t
}

# ---- page -------------------------------------------------------------------------
proc main {} {
    global VAR VFILE OUT root
    if {![info exists ::env(PDK_ROOT)]} {set ::env(PDK_ROOT) /opt/pdk}
    set ::D [dr::variant::load $VFILE]
    set d $::D
    if {![dict get $d attenuator]} {error "variant $VAR: attenuator is 0; this datasheet is for the T pad (datasheet/datasheet.tcl for taps)"}
    set cell [dr::variant::cell $d]
    set b [file join $root build $VAR]
    set hand [file join $b $cell.spice]
    need $hand "make VARIANT=$VAR netlist"
    set pex [file join $b $cell.pex.spice]
    need $pex "make VARIANT=$VAR pex"
    set pp [file join $b model params.tcl]
    need $pp "make VARIANT=$VAR att-model"
    set params [dict create]
    foreach l [split [slurp $pp] \n] {
        if {[string match #* $l] || [llength $l] != 2} continue
        dict set params {*}$l
    }
    set ::LIMITS [ds::limits]
    set dir [file join $b datasheet]
    dr::msim::prepare $dir
    set page "[sec_head $d $cell][sec_pins $d][sec_res $d $hand $params][sec_loss $d $cell $hand $pex $dir]"
    append page "[sec_area][sec_model $cell $params][sec_tools]"
    file mkdir [file dirname $OUT]
    dr::msim::write $OUT $page
    puts "datasheet: [rel [file normalize $OUT]]"
}

if {[catch main msg]} {
    puts stderr "error: $msg"
    exit 1
}
