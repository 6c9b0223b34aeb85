# ngspice.tcl -- write a deck, run ngspice in batch, read back `meas`/`print` results.
# Decks run in their own folder, where a copy of the kit .spiceinit is placed.

namespace eval dr::ngspice {}

# prepare: makes DIR and copies the kit .spiceinit into it.
proc dr::ngspice::prepare {dir} {
    file mkdir $dir
    set src [file join [dr::kit::root] libs.tech ngspice .spiceinit]
    if {![file exists [file join $dir .spiceinit]]} {
        file copy -force $src [file join $dir .spiceinit]
        # one ngspice thread (decks run in parallel; see model/sim.tcl prepare)
        set fh [open [file join $dir .spiceinit] a]; puts $fh "set num_threads=1"; close $fh
    }
}

# run_many: runs every deck in DECKS (paths) with up to JOBS ngspice processes
# at once; returns dict deck -> {name value ...} of "NAME = VALUE" result lines.
# Errors (one line) when ngspice fails or prints no result.
proc dr::ngspice::run_many {decks {jobs 0}} {
    if {$jobs <= 0} {set jobs [cores]}
    set pending $decks
    set running {}
    set res [dict create]
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < $jobs} {
            set deck [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set dir [file dirname $deck]
            set fh [open "|sh -c {cd [list $dir] && exec ngspice -b [list [file tail $deck]] 2>&1}" r]
            fconfigure $fh -blocking 1
            dict set running $fh $deck
        }
        # wait for the oldest (decks are of similar length)
        set fh [lindex [dict keys $running] 0]
        set deck [dict get $running $fh]
        set txt [read $fh]
        set rc [catch {close $fh} err]
        dict unset running $fh
        set log [file rootname $deck].log
        set lf [open $log w]; puts $lf $txt; close $lf
        set vals [parse $txt]
        if {$rc || ![llength $vals]} {
            error "ngspice failed on $deck (see $log)"
        }
        dict set res $deck $vals
    }
    return $res
}

# parse: "name = value" pairs from ngspice output lines marked "RESULT name value".
proc dr::ngspice::parse {txt} {
    set vals {}
    foreach line [split $txt \n] {
        if {[regexp {^RESULT\s+(\S+)\s+=?\s*(\S+)} $line -> k v]} {lappend vals $k $v}
    }
    return $vals
}

proc dr::ngspice::cores {} {
    if {[catch {exec nproc} n]} {set n 2}
    return $n
}
