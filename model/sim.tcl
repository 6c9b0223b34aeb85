# sim.tcl -- shared helpers of model/fit.tcl and model/accuracy.tcl:
# variant loading, ngspice decks run in parallel, "RESULT name value" parsing.

set dr_model_here [file dirname [file normalize [info script]]]
foreach f {rules kit variant atten netlist} {
    source [file join $dr_model_here .. compiler lib $f.tcl]
}
source [file join $dr_model_here .. spec spec.tcl]

namespace eval dr::msim {
    variable T0c 27            ;# C, nominal temperature of the fit
}

# ---------------------------------------------------------------------------
# cell_netlist: extracted netlist when present, else the hand-written one.
proc dr::msim::cell_netlist {bdir cell} {
    set pex [file join $bdir $cell.pex.spice]
    if {[file exists $pex]} {return [list [file normalize $pex] pex]}
    set sp [file join $bdir $cell.spice]
    if {![file exists $sp]} {error "missing $sp (run make netlist VARIANT=...)"}
    return [list [file normalize $sp] sch]
}

# ---------------------------------------------------------------------------
# prepare: run folder with a copy of the kit .spiceinit.
# One ngspice thread: run_many runs the decks in parallel instead, and on a
# 2-core machine two ngspice with two threads each livelocked in futex wakes
# (a 3 s deck ran 15 min, CI clone 2026-12-16).
proc dr::msim::prepare {dir} {
    file mkdir $dir
    set src [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    file copy -force $src [file join $dir .spiceinit]
    set fh [open [file join $dir .spiceinit] a]
    puts $fh "set num_threads=1"
    close $fh
}

# write: TEXT to PATH.
proc dr::msim::write {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# jobs: parallel ngspice processes (DR_JOBS, else the number of cores, at most 8).
proc dr::msim::jobs {} {
    if {[info exists ::env(DR_JOBS)] && $::env(DR_JOBS) > 0} {return $::env(DR_JOBS)}
    if {[catch {exec nproc} n]} {set n 2}
    return [expr {min($n, 8)}]
}

# ---------------------------------------------------------------------------
# run_many: runs DECKS (paths) with up to [jobs] ngspice at once; returns
# dict deck -> dict of "RESULT name value" lines.  One-line error on failure.
proc dr::msim::run_many {decks} {
    # one thread per ngspice: OpenMP spinning costs minutes when cores are shared
    set ::env(OMP_NUM_THREADS) 1
    set pending $decks
    set running [dict create]
    set res [dict create]
    set ::dr::msim::done {}
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < [jobs]} {
            set deck [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set cmd "cd [file dirname $deck] && exec ngspice -b [file tail $deck]"
            set fh [open [list | sh -c $cmd 2>@1] r]
            fconfigure $fh -blocking 0
            set ::dr::msim::buf($fh) ""
            fileevent $fh readable [list dr::msim::collect $fh]
            dict set running $fh $deck
        }
        vwait ::dr::msim::done
        foreach fh $::dr::msim::done {
            set deck [dict get $running $fh]
            dict unset running $fh
            set txt $::dr::msim::buf($fh)
            unset ::dr::msim::buf($fh)
            set rc [catch {fconfigure $fh -blocking 1; close $fh}]
            set log [file rootname $deck].log
            write $log $txt
            set vals [parse $txt]
            if {$rc || ![dict size $vals]} {error "ngspice failed on $deck (see $log)"}
            dict set res $deck $vals
        }
        set ::dr::msim::done {}
    }
    return $res
}

# collect: fileevent reader of one ngspice process.
proc dr::msim::collect {fh} {
    append ::dr::msim::buf($fh) [read $fh]
    if {[eof $fh]} {
        fileevent $fh readable {}
        lappend ::dr::msim::done $fh
    }
}

# parse: dict of "RESULT name value" lines.
proc dr::msim::parse {txt} {
    set vals [dict create]
    foreach line [split $txt \n] {
        if {[regexp {^RESULT\s+(\S+)\s+(\S+)} $line -> k v]} {dict set vals $k $v}
    }
    return $vals
}

# read_cols: rows of numbers from an ngspice wrdata file.
proc dr::msim::read_cols {path} {
    set rows {}
    set fh [open $path]
    foreach line [split [read $fh] \n] {
        if {[llength $line] >= 2} {lappend rows $line}
    }
    close $fh
    return $rows
}

# libs: model library lines for CORNER (mos) with typical caps/resistors.
proc dr::msim::libs {{corner mos_tt}} {
    return ".lib cornerMOSlv.lib $corner\n.lib cornerCAP.lib cap_typ\n.lib cornerRES.lib res_typ\n"
}

# ---------------------------------------------------------------------------
# taps: {rf out} pin pairs of the variant's taps, in pin order (one, or two
# for a matched pair).
proc dr::msim::taps {d} {
    if {[dict get $d pair]} {return {{rf_a out_a} {rf_b out_b}}}
    return {{rf out}}
}

# xline: instance line "X<name> <nodes> <sub>" with the variant's pins in
# order; MAP gives the node of a pin (gnd -> 0 and vbody -> vb by default,
# every other pin its own name).
proc dr::msim::xline {d name sub {map {}}} {
    set nodes {}
    foreach p [dr::netlist::pins $d] {
        if {[dict exists $map $p]} {
            lappend nodes [dict get $map $p]
        } elseif {$p eq "gnd"} {
            lappend nodes 0
        } elseif {$p eq "vbody"} {
            lappend nodes vb
        } else {
            lappend nodes $p
        }
    }
    return "X$name [join $nodes] $sub\n"
}

# ---------------------------------------------------------------------------
# linfit: least-squares line through {x y} pairs -> {slope intercept}.
proc dr::msim::linfit {xy} {
    set n [llength $xy]; set sx 0; set sy 0; set sxx 0; set sxy 0
    foreach p $xy {
        lassign $p x y
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set den [expr {$n * $sxx - $sx * $sx}]
    if {$den == 0} {error "degenerate line fit"}
    set a [expr {($n * $sxy - $sx * $sy) / $den}]
    return [list $a [expr {($sy - $a * $sx) / $n}]]
}
