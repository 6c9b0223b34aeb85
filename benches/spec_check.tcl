#!/usr/bin/env tclsh
# spec_check.tcl -- compares the bench results of one variant and view with
# spec/spec.tcl and prints one table row per spec row:
#   row | figure | project limit | brief's figure | measured worst (corner) | margin | PASS/FAIL/REPORT
#
#   tclsh benches/spec_check.tcl VARIANT sch|pex ?DATDIR?
#     DATDIR: folder of the .dat files (default build/<v>/<view>)
# Reads <bench>.dat written by benches/run_bench.tcl, and build/<v>/area.txt
# (layout helper; first number = area in um^2).  A row whose data are missing
# FAILs with the reason.  Exit status 1 when any row fails.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root spec spec.tcl]

lassign $argv VAR VIEW DIR
if {$VAR eq "" || $VIEW ni {sch pex}} {
    puts stderr "usage: spec_check.tcl VARIANT sch|pex ?DATDIR?"
    exit 2
}
if {![file exists [file join $root variants $VAR.tcl]]} {
    puts stderr "error: variant '$VAR' has no variants/$VAR.tcl"
    exit 2
}
if {$DIR eq ""} {set DIR [file join $root build $VAR $VIEW]}
set BODY [exec tclsh [file join $root compiler daisy.tcl] get [file join $root variants $VAR.tcl] body]

# dat: the dict of BENCH, or error naming the missing file.
proc dat {bench} {
    global DIR
    set p [file join $DIR $bench.dat]
    if {![file readable $p]} {error "no $bench.dat (run make bench)"}
    set fh [open $p]; set d [read $fh]; close $fh
    return $d
}
# worst: {value corner} of figure FIG in dict D; KIND max|min; optional
# corner filter proc FILTER (gets the corner dict).
proc worst {d fig kind {filter ""}} {
    set best ""; set where ""
    dict for {n v} [dict get $d $fig] {
        if {$filter ne "" && ![$filter [dict get $d corners $n]]} continue
        if {![string is double -strict $v]} continue
        if {$best eq "" || ($kind eq "max" ? $v > $best : $v < $best)} {
            set best $v; set where $n
        }
    }
    if {$best eq ""} {error "no $fig value for the selected corners"}
    return [list $best $where]
}
# scoped: {value corner note typ scoped} of row ID from figure FIG of dict D
# (values times SCALE): the in-scope corner (dr::spec::in_scope) with the
# least margin, each corner judged against its own limit (typical or corner);
# the worst out-of-scope corner is named in the note.  scoped = 0 when no
# corner is in scope (the row is then reported).
proc scoped {id d fig scale} {
    set kind [dict get $::dr::spec::rows $id kind]
    set best ""; set out ""
    dict for {n v} [dict get $d $fig] {
        if {![string is double -strict $v]} continue
        set v [expr {$v * $scale}]
        set c [dict get $d corners $n]
        set typ [expr {$n eq "tt_typ_typ_v1.0_t27"}]
        set m [dr::spec::margin $id $v $typ]
        if {[dr::spec::in_scope $id [dict get $c temp] $::BODY]} {
            if {$best eq "" || $m < [lindex $best 2]} {set best [list $v $n $m $typ]}
        } elseif {$out eq "" || $m < [lindex $out 2]} {set out [list $v $n $m]}
    }
    set note ""
    if {$out ne ""} {set note "reported outside scope: [format %.4g [lindex $out 0]] @[lindex $out 1]"}
    if {$best eq ""} {
        if {$out eq ""} {error "no $fig value"}
        return [list [lindex $out 0] [lindex $out 1] "" 1 0]
    }
    return [list [lindex $best 0] [lindex $best 1] $note [lindex $best 3] 1]
}
proc at27 {c}    {return [expr {[dict get $c temp] == 27}]}
proc not27 {c}   {return [expr {[dict get $c temp] != 27}]}

# measure: {value corner note} of spec row ID in the row's unit.
proc measure {id} {
    global root VAR
    switch $id {
        cin {
            lassign [worst [dat loading] cin max] v n
            return [list [expr {$v * 1e15}] $n ""]
        }
        loading {
            lassign [worst [dat loading] loading max] v n
            return [list $v $n "ac, reference stage"]
        }
        vout50 {
            set d [dat amplitude]
            lassign [scoped vout50 $d vout50 1e3] v n note typ sc
            return [list $v $n [join [concat [list "pedestal [format %.3g [expr {[dict get $d ped $n] * 1e3}]] mV"] [lsearch -all -inline -not [list $note] ""]] "; "] $typ $sc]
        }
        mono {
            set d [dat amplitude]
            set bad {}
            dict for {n m} [dict get $d mono] {if {!$m} {lappend bad $n}}
            if {[llength $bad]} {return [list "not-monotonic" [lindex $bad 0] "[llength $bad] corner(s)"]}
            return [list monotonic all ""]
        }
        flat {
            return [scoped flat [dat flatness] flat 1.0]
        }
        gain_err {
            lassign [worst [dat gain] gain_err max at27] v n
            # tap-to-tap mismatch: 3 sigma of the pair offset as dB at the
            # reference amplitude, through the local slope of the curve
            set mm [mismatch_db]
            return [list [expr {$v + $mm}] $n "corners [format %.3f $v] + 3-sigma mismatch [format %.3f $mm] dB"]
        }
        gain_err_temp {
            lassign [worst [dat gain] gain_err max not27] v n
            return [list $v $n "curve at the same temperature"]
        }
        settle {
            set d [dat settling]
            lassign [scoped settle $d settle 1e6] v n note typ sc
            if {![dict get $d reached $n]} {set note [join [concat [list "not settled within the run: at least this"] [lsearch -all -inline -not [list $note] ""]] "; "]}
            return [list $v $n $note $typ $sc]
        }
        area {
            # an area.txt beside the .dat files (test cases) wins
            set p [file join $::DIR area.txt]
            if {![file readable $p]} {set p [file join $root build $VAR area.txt]}
            if {![file readable $p]} {error "no build/$VAR/area.txt (layout helper's make target)"}
            set fh [open $p]; set t [read $fh]; close $fh
            if {![regexp {[0-9.]+(?:[eE][-+]?[0-9]+)?} $t a]} {error "build/$VAR/area.txt has no number"}
            return [list $a layout ""]
        }
        default {error "no measurement defined for spec row '$id'"}
    }
}
# mismatch_db: 3-sigma tap-to-tap offset (mc.dat) as dB of amplitude error at
# the reference amplitude; slope n = dln(change)/dln(amplitude) from the
# typical corner's amplitude curve around amp_ref.
proc mismatch_db {} {
    set m [dat mc]
    set n [lindex [dict keys [dict get $m sigma_v]] 0]
    set sig [dict get $m sigma_v $n]
    set chg [dict get $m mean_change_v $n]
    set a [dat amplitude]
    set curve [lsort -real -index 0 [dict get $a curve tt_typ_typ_v1.0_t27]]
    set aref [dict get $::dr::spec::cond amp_ref_v]
    set i [lsearch -real -index 0 $curve $aref]
    lassign [lindex $curve [expr {$i - 1}]] a0 v0
    lassign [lindex $curve [expr {$i + 1}]] a1 v1
    if {$i < 1 || $v0 <= 0 || $v1 <= 0 || $chg <= 0} {return 99.0}
    set slope [expr {log($v1 / $v0) / log($a1 / $a0)}]
    set r [expr {1.0 + 3.0 * $sig / $chg}]
    if {$r <= 0} {return 99.0}
    return [expr {20.0 * log10($r) / $slope}]
}

# ---- table ----------------------------------------------------------------------
set fmt "%-14s %-46s %-10s %-26s %-26s %-10s %s"
puts "spec check: $VAR $VIEW ([file tail $DIR])"
puts [format $fmt row figure limit brief "measured worst" margin status]
set nfail 0
set nrep 0
set order {cin loading vout50 mono flat gain_err gain_err_temp settle area}
dict for {id r} $::dr::spec::rows {if {$id ni $order} {lappend order $id}}
foreach id $order {
    if {![dict exists $::dr::spec::rows $id]} continue
    set r [dict get $::dr::spec::rows $id]
    set unit [dict get $r unit]
    set lim "[dict get $r limit] $unit"
    if {[catch {measure $id} res]} {
        puts [format $fmt $id [dict get $r figure] $lim [dict get $r brief] "-" "-" "FAIL ($res)"]
        incr nfail
        continue
    }
    lassign $res v corner note typ sc
    if {$typ eq ""} {set typ 1}
    # a row outside its body-mode scope, or with no corner in scope, is reported
    if {$sc eq ""} {set sc [dr::spec::in_scope $id 27 $BODY]}
    if {!$typ} {set lim "[dr::spec::limit $id 0] $unit (corner)"}
    if {[string is double -strict $v]} {
        set shown "[format %.4g $v] $unit @$corner"
        set mg [dr::spec::margin $id $v $typ]
        if {$mg ne ""} {set mg [format %.4g $mg]}
        set ok [dr::spec::pass $id $v $typ]
    } else {
        set shown "$v @$corner"
        set mg ""
        set ok [dr::spec::pass $id $v]
    }
    set st [expr {[dict get $r kind] eq "report" || !$sc ? "REPORT" : ($ok ? "PASS" : "FAIL")}]
    if {$st eq "FAIL"} {incr nfail}
    if {$st eq "REPORT"} {incr nrep}
    if {$note ne ""} {append st " ($note)"}
    puts [format $fmt $id [dict get $r figure] $lim [dict get $r brief] $shown $mg $st]
}
puts "spec check $VAR $VIEW: [expr {$nfail ? "$nfail row(s) FAIL" : "every pass/fail row PASS"}], $nrep row(s) reported (body $BODY; scope reasons in docs/spec.md)"
exit [expr {$nfail ? 1 : 0}]
