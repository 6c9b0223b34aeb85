#!/usr/bin/env tclsh
# fault_spec.tcl -- planted faults for the spec engine: each fault the kind
# declares for the variant (dr::kind::spec_faults: name {edits} bench row) is applied to a
# copy of the variant's hand-written netlist (device parameters scaled),
# the bench runs on the copy and the spec check judges it.  A fault is
# caught when its row FAILs at a corner where the good variant's extracted
# check meets that row (build/<v>/pex/spec.res; lib/fault_verdict.tcl); the
# bench runs the typical corner and only what the row reads.
# Sources are never touched.
#   tclsh lib/fault_spec.tcl VARIANT     one line per fault: caught | missed
# BENCH: the benches the row needs (a list).  Edit: {GLOB PARAM FACTOR}: on every device line whose name matches GLOB
# (the hand netlist's X<record name>), PARAM=<v>u becomes PARAM=<v*FACTOR>u;
# or {GLOB nodes OLD NEW}: the device's node words OLD (a list) become NEW
# (a reversed diode, a swapped plate).
# or {GLOB drop}: every device line whose name matches GLOB is removed (a device left out);
# or {bias K}: no netlist edit; every bias source the kind's benches write
# (a body current or voltage, a reference current) is scaled by K (env
# DR_BIAS_SCALE; 0 leaves the pin open).
# Exit 1 when a fault is missed.

source [file join [file dirname [file normalize [info script]]] load.tcl]

# edited: the netlist text TXT with EDITS applied; errors when an edit
# matches no line.
proc edited {txt edits} {
    foreach e $edits {
        lassign $e glob par k
        if {$par eq "nodes"} {set txt [renoded $txt $e]; continue}
        set hit 0; set out {}
        if {$par eq "drop" && [llength $e] == 2} {
            foreach line [split $txt \n] {
                if {[string match -nocase $glob [lindex [split $line] 0]]} {incr hit} else {lappend out $line}
            }
            if {!$hit} {error "fault edit {$e} matches no device line"}
            set txt [join $out \n]
            continue
        }
        foreach line [split $txt \n] {
            if {[string match -nocase $glob [lindex [split $line] 0]] && [regexp -nocase "\\m$par=(\[0-9.eE+-\]+)u" $line -> v]} {
                set line [regsub -nocase "\\m$par=\[0-9.eE+-\]+u" $line "$par=[format %.4g [expr {$v * $k}]]u"]
                incr hit
            }
            lappend out $line
        }
        if {!$hit} {error "fault edit {$e} matches no device line"}
        set txt [join $out \n]
    }
    return $txt
}

# renoded: TXT with the node edit E {GLOB nodes OLD NEW} applied; errors
# when no device line matching GLOB has the nodes OLD.
proc renoded {txt e} {
    lassign $e glob - old new
    set n [llength $old]
    set hit 0; set out {}
    foreach line [split $txt \n] {
        set w [split $line]
        if {[string match -nocase $glob [lindex $w 0]] && [lrange $w 1 $n] eq $old} {
            set line [join [concat [lindex $w 0] $new [lrange $w [expr {$n + 1}] end]]]
            incr hit
        }
        lappend out $line
    }
    if {!$hit} {error "fault edit {$e} matches no device line"}
    return [join $out \n]
}

# run_fault: plants fault NAME of variant V; returns its result line.
proc run_fault {v d name edits bench row} {
    set b [file join $::dr::io::ROOT build $v]
    set cell [dr::variant::cell $d]
    set dir [file join $b faults $name]
    file mkdir $dir
    set net [file join $dir $cell.spice]
    set ::env(DR_BIAS_SCALE) 1.0
    set text {}
    foreach e $edits {
        if {[lindex $e 0] eq "bias"} {set ::env(DR_BIAS_SCALE) [lindex $e 1]} else {lappend text $e}
    }
    dr::io::write_atomic $net [edited [dr::io::slurp [file join $b $cell.spice]] $text]
    set ::env(DR_NETLIST) $net
    set ::env(DR_OUT) $dir
    # the typical corner and only what ROW reads: the good cell meets every
    # row a fault names there, so a miss there catches it
    set ::env(DR_TYPICAL_ONLY) 1
    set ::env(DR_ROWS) $row
    if {[catch {exec tclsh [file join $::dr::io::ROOT lib bench.tcl] $v sch short {*}$bench} msg]} {
        return "$name: missed, the bench failed ([lindex [split $msg \n] end])"
    }
    catch {exec tclsh [file join $::dr::io::ROOT lib spec_check.tcl] $v sch $dir}
    catch {exec tclsh [file join $::dr::io::ROOT lib fault_verdict.tcl] [file join $b pex spec.res] \
        [file join $dir spec.res] $row} verdict
    return "$name: [lindex [split $verdict \n] 0]"
}

proc main {argv} {
    lassign $argv v
    if {$v eq ""} {error "usage: fault_spec.tcl VARIANT"}
    set d [dr::variant::load [file join $::dr::io::ROOT variants $v.tcl]]
    set missed 0
    foreach {name edits bench row} [dr::kind::spec_faults $d] {
        set r [run_fault $v $d $name $edits $bench $row]
        puts $r
        if {[string match "*: missed*" $r]} {set missed 1}
    }
    return $missed
}

dr::io::main {exit [main $argv]}
