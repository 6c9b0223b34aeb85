#!/usr/bin/env tclsh
# fault_spec.tcl -- planted fault for the spec check: a copy of variant V's
# hand-written netlist with every C1 shrunk to a tenth of its capacitance
# (w and l times 1/sqrt(10)), written to build/<v>/fault_c1/ (sources untouched).
# Runs the amplitude bench (short form) on it and the spec check on the
# result; prints "caught" when the vout50 row FAILs, else "missed" (exit 1).
#   tclsh benches/fault_spec.tcl VARIANT

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lassign $argv VAR
if {$VAR eq ""} {puts stderr "usage: fault_spec.tcl VARIANT"; exit 2}
set cell dr_$VAR
set src [file join $root build $VAR $cell.spice]
if {![file readable $src]} {puts stderr "error: no $src (make build/$VAR/netlist.stamp)"; exit 1}
set dir [file join $root build $VAR fault_c1]
file mkdir $dir

# shrink: C1 lines (XC1_<k> ... cap_cmim w=.. l=..) get w, l / sqrt(10).
set fh [open $src]; set txt [read $fh]; close $fh
set out {}; set n 0
set k [expr {1.0 / sqrt(10.0)}]
foreach line [split $txt \n] {
    if {[regexp -nocase {^XC1_} $line]} {
        foreach p {w l} {
            if {[regexp -nocase "\\m$p=(\[0-9.eE+-\]+)u" $line -> v]} {
                set line [regsub -nocase "\\m$p=\[0-9.eE+-\]+u" $line "$p=[format %.4g [expr {$v * $k}]]u"]
            }
        }
        incr n
    }
    lappend out $line
}
if {!$n} {puts stderr "error: no XC1_ line in $src"; exit 1}
set net [file join $dir $cell.spice]
set fh [open $net w]; puts -nonewline $fh [join $out \n]; close $fh

set env(DR_NETLIST) $net
set env(DR_OUT) $dir
if {[catch {exec tclsh [file join $here run_bench.tcl] $VAR sch short amplitude} msg]} {
    puts stderr "error: fault bench failed: $msg"; exit 1
}
catch {exec tclsh [file join $here spec_check.tcl] $VAR sch $dir} tab
set row [lsearch -inline [split $tab \n] "vout50 *"]
set good [file join $root build $VAR sch spec_check.txt]
puts "fault: $VAR with C1 at 1/10 ($n capacitor(s)) -> $row"
if {[file readable $good]} {
    set fh [open $good]; set g [lsearch -inline [split [read $fh] \n] "vout50 *"]; close $fh
    puts "good : $g"
    if {[string match "*FAIL*" $g]} {puts "note: the good variant fails vout50 too, so this proof is weak until sizing passes"}
}
# caught only when the fault fails vout50 and the good variant passes it
set goodok [expr {[info exists g] && [string match "*PASS*" $g]}]
if {[string match "*FAIL*" $row] && $goodok} {puts "c1_tenth: caught, by spec check (vout50 FAIL; good variant PASS)"; exit 0}
puts "c1_tenth: missed (vout50 of the fault: [expr {[string match *FAIL* $row] ? "FAIL" : "not FAIL"}]; good variant PASS: $goodok)"
exit 1
