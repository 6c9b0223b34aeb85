#!/usr/bin/env tclsh
# spec_check.tcl -- judges the bench results of one variant and view against
# its spec rows and prints one table row per spec row:
#   row | figure | limit | brief | measured worst (corner) | margin | status
#
#   tclsh lib/spec_check.tcl VARIANT sch|pex ?DATDIR?
#     DATDIR: folder of the .dat files (default build/<v>/<view>)
# Writes DATDIR/spec.res (one Tcl dict: the result of every row, read by
# the unmet list and the datasheet).  A row whose data are missing FAILs
# with the reason (its result has no value: `measured 0`).  Exit status 1
# when a measured row FAILs its limit (the unmet list lists it), 2 when a
# row could not be measured (a broken flow, never listed as a figure).

source [file join [file dirname [file normalize [info script]]] load.tcl]
foreach f {cond bench_lib spec} {source [file join $::dr::io::ROOT lib $f.tcl]}

# value_text: VALUE with the row's unit and 4 significant digits.
proc value_text {v unit} {
    if {![string is double -strict $v]} {return $v}
    return [string trim "[format %.4g $v] $unit"]
}

# check_row: the result dict of row ID, or a FAIL result naming why.
proc check_row {d id r dir} {
    if {[catch {dr::spec::judge $r [dr::spec::measure $d $id $r $dir]} res]} {
        return [dict create status FAIL measured 0 value - corner - margin "" note $res fails {} unmet {} n 0 typical "" min "" max ""]
    }
    return [dict set res measured 1]
}

# main: the table of VARIANT's VIEW; returns the exit status.
proc main {argv} {
    lassign $argv var view dir
    if {$var eq "" || $view ni {sch pex}} {error "usage: spec_check.tcl VARIANT sch|pex ?DATDIR?"}
    set d [dr::variant::load [file join $::dr::io::ROOT variants $var.tcl]]
    if {$dir eq ""} {set dir [file join $::dr::io::ROOT build $var $view]}
    set spec [dr::spec::of $d]
    set fmt "%-14s %-44s %-24s %-16s %-32s %-10s %s"
    puts "spec check: $var $view ([dr::io::rel $dir])"
    if {![dict size [dict get $spec rows]]} {
        puts "spec check $var $view: no spec for this size ([dict get $spec none])"
        dr::io::write_atomic [file join $dir spec.res] [dict create none [dict get $spec none]]
        return 0
    }
    puts [format $fmt row figure limit brief "measured worst" margin status]
    set res [dict create]; set nfail 0; set nunmet 0; set nbroken 0
    dict for {id r} [dict get $spec rows] {
        set x [check_row $d $id $r $dir]
        dict set res $id $x
        set st [dict get $x status]
        if {$st eq "FAIL"} {incr nfail}
        if {![dict get $x measured]} {incr nbroken}
        set nf [llength [dict get $x fails]]
        if {$nf} {append st " (at $nf of [dict get $x n] corners)"}
        if {[llength [dict get $x unmet]]} {incr nunmet; append st " ([llength [dict get $x unmet]] beyond)"}
        if {[dict get $x note] ne ""} {append st " [dict get $x note]"}
        set mg [expr {[string is double -strict [dict get $x margin]] ? [format %.4g [dict get $x margin]] : "-"}]
        puts [format $fmt $id [dict get $r figure] [dr::spec::limit_text $r] [dict get $r brief] \
            "[value_text [dr::spec::shown $r [dict get $x value]] [dict get $r unit]] @[dict get $x corner]" $mg $st]
    }
    dr::io::write_atomic [file join $dir spec.res] $res
    puts "spec check $var $view: [expr {$nfail ? "$nfail row(s) FAIL" : "every pass/fail row PASS"}][expr {$nbroken ? ", $nbroken not measured" : ""}], $nunmet report row(s) beyond their figure (the unmet list)"
    return [expr {$nbroken ? 2 : ($nfail ? 1 : 0)}]
}

dr::io::main {exit [main $argv]}
