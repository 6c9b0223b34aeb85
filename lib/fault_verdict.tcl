#!/usr/bin/env tclsh
# fault_verdict.tcl -- whether a planted fault is caught by a spec row: the
# faulty cell's row must FAIL on a measured value at a corner where the good
# cell's row meets its limit.  A row the good cell already fails somewhere
# (a figure on the unmet list) still catches a fault that makes it miss at
# another corner, or anywhere when the good cell meets it everywhere.
#   tclsh lib/fault_verdict.tcl GOOD.res FAULT.res ROW
# Prints one line "caught ... | missed ..."; exit 0 caught, 1 missed.

source [file join [file dirname [file normalize [info script]]] load.tcl]

# new_misses: {corner value} of every corner at which result FX of a row
# misses its limit while result GX of the same row does not.
proc new_misses {gx fx} {
    set old [lmap m [dict get $gx fails] {lindex $m 0}]
    return [lmap m [dict get $fx fails] {expr {[lindex $m 0] in $old ? [continue] : [lrange $m 0 1]}}]
}

proc main {argv} {
    lassign $argv good fault row
    if {$row eq ""} {error "usage: fault_verdict.tcl GOOD.res FAULT.res ROW"}
    set g [dr::io::slurp $good]; set f [dr::io::slurp $fault]
    foreach {what res} [list good $g fault $f] {
        if {![dict exists $res $row measured] || ![dict get $res $row measured]} {
            puts "missed: row $row has no measured result for the $what cell"; return 1
        }
    }
    set new [new_misses [dict get $g $row] [dict get $f $row]]
    if {![llength $new]} {
        puts "missed: row $row misses at no corner where the good cell meets it ([llength [dict get $g $row fails]] good misses)"
        return 1
    }
    lassign [lindex $new 0] n v
    if {[string is double -strict $v]} {set v [format %.4g $v]}
    puts "caught: row $row misses at [llength $new] corner(s) where the good cell meets it ($v @$n)"
    return 0
}

dr::io::main {exit [main $argv]}
