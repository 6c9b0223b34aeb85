# ngspice.tcl -- the one ngspice runner of the project: run folders with a
# copy of the kit .spiceinit, decks run in parallel (one thread each), logs
# beside the decks, progress lines, and the result lines read back.
#
# Result lines a deck prints (echo in .control):
#   RES <name> <value> ...     read back by dr::ngspice::res_lines
# Env JOBS (or DR_JOBS): parallel ngspice processes (default: the cores).

namespace eval dr::ngspice {
    variable running 0
}

# prepare: makes DIR and puts a copy of the kit .spiceinit into it, with one
# ngspice thread: the runner runs decks in parallel instead, and on a 2-core
# machine two ngspice with two threads each livelocked in futex wakes (a 3 s
# deck ran 15 min, CI clone 2026-12-16).
proc dr::ngspice::prepare {dir} {
    file mkdir $dir
    set src [file join [dr::kit::root] libs.tech ngspice .spiceinit]
    if {![file readable $src]} {error "kit .spiceinit missing: $src"}
    dr::io::write_atomic [file join $dir .spiceinit] "[dr::io::slurp $src]\nset num_threads=1\n"
}

# jobs: parallel ngspice processes (read once).
proc dr::ngspice::jobs {} {
    variable njobs
    if {[info exists njobs]} {return $njobs}
    foreach v {JOBS DR_JOBS} {
        if {[info exists ::env($v)] && [string is integer -strict [string trim $::env($v)]] && $::env($v) > 0} {
            return [set njobs [string trim $::env($v)]]
        }
    }
    # nproc obeys OMP_NUM_THREADS, which run_many sets to 1 for ngspice
    if {[catch {exec env -u OMP_NUM_THREADS nproc} n]} {set n 2}
    return [set njobs $n]
}

# Slots: every runner of the project (several make jobs each run one)
# shares JOBS slots, files build/.slots/<n> holding the owner's pid, so the
# machine runs at most JOBS ngspice at once however many runners start.  A
# slot whose owner has died is taken over.
namespace eval dr::ngspice {
    variable slots {}    ;# the slot files this process holds
}

# slot_dir: the shared slot folder.
proc dr::ngspice::slot_dir {} {
    set d [file join $::dr::io::ROOT build .slots]
    file mkdir $d
    return $d
}

# release_if_dead: deletes slot file F when the process named in it has
# ended.  Another runner may free or take F at any moment, so a file that
# vanishes or is still empty while it is read counts as not dead.
proc dr::ngspice::release_if_dead {f} {
    if {[catch {open $f r} fh]} return
    set owner [string trim [lindex [split [read $fh] \n] 0]]
    close $fh
    if {[string is integer -strict $owner] && ![file exists /proc/$owner]} {
        file delete -force $f
    }
}

# take_slot: the path of a free slot taken for this process, "" when all
# JOBS slots are busy.
proc dr::ngspice::take_slot {} {
    variable slots
    set dir [slot_dir]
    for {set i 0} {$i < [jobs]} {incr i} {
        set f [file join $dir $i]
        if {$f ni $slots} {release_if_dead $f}
        if {[catch {open $f {WRONLY CREAT EXCL}} fh]} continue
        puts $fh [pid]; close $fh
        lappend slots $f
        return $f
    }
    return ""
}

# free_slot: gives slot file F back.
proc dr::ngspice::free_slot {f} {
    variable slots
    file delete -force $f
    set slots [lsearch -all -inline -not -exact $slots $f]
}

# run_many: runs every deck in DECKS (paths; each runs in its own folder,
# prepared by `prepare`), each in a shared slot, longest first as the
# caller ordered them; the output of each goes to <deck>.log.  TAG names
# the run in the progress lines ("TAG: deck 3/24 done").  Returns nothing;
# read the results with res_lines.
proc dr::ngspice::run_many {decks tag} {
    variable running
    set ::env(OMP_NUM_THREADS) 1
    # the kit .spiceinit loads the OSDI models of $PDK (the machine default is another kit)
    set ::env(PDK) ihp-sg13g2
    set queue $decks
    set total [llength $decks]
    set ::dr::ngspice::done 0
    set t0 [clock seconds]
    foreach d $decks {file delete -force $d.log $d.err}
    while {[llength $queue] || $running} {
        while {[llength $queue] && [set slot [take_slot]] ne ""} {
            set d [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set log [open $d.log w]
            # stderr to a file of its own: merged into the same pipe, its
            # unbuffered notes ("Note: Starting dynamic gmin stepping") split
            # the buffered RES lines (a full-form loading deck lost one)
            set fh [open "|sh -c {cd [list [file dirname $d]] && exec ngspice -b [list [file tail $d]] 2>[list [file tail $d].err]}" r]
            fconfigure $fh -blocking 0
            fileevent $fh readable [list dr::ngspice::collect $fh $log $tag $total $t0 $slot]
            incr running
        }
        # wake on a finished deck, or after a while to look for a free slot
        set tick [after 500 {incr ::dr::ngspice::running 0}]
        vwait ::dr::ngspice::running
        after cancel $tick
    }
}

# collect: fileevent reader of one ngspice process (EOF = the process ended).
proc dr::ngspice::collect {fh log tag total t0 slot} {
    variable running
    puts -nonewline $log [read $fh]
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    catch {close $fh}
    close $log
    free_slot $slot
    incr ::dr::ngspice::done
    if {$tag ne ""} {
        puts "$tag: deck $::dr::ngspice::done/$total done ([expr {[clock seconds] - $t0}] s)"
        flush stdout
    }
    incr running -1
}

# res_lines: the "RES ..." lines (MARK) of DECK's log, each as a list
# without the mark; a log without one names the first error line of ngspice
# (in the log or in DECK.err, its stderr).
proc dr::ngspice::res_lines {deck {mark RES}} {
    set log $deck.log
    if {![file readable $log]} {error "[file tail $deck]: no log"}
    set out {}
    set lines [split [dr::io::slurp $log] \n]
    foreach l $lines {
        if {[string match "$mark *" $l]} {lappend out [lrange $l 1 end]}
    }
    if {![llength $out]} {
        if {[file readable $deck.err]} {lappend lines {*}[split [dr::io::slurp $deck.err] \n]}
        set err [lsearch -inline -regexp $lines {(?i)error|fatal}]
        error "[file tail $deck]: no results ($err)"
    }
    return $out
}

# results: dict name -> value of the two-word "RES name value" lines of DECK.
proc dr::ngspice::results {deck {mark RES}} {
    set r [dict create]
    foreach l [res_lines $deck $mark] {
        if {[llength $l] == 2} {dict set r [lindex $l 0] [num [lindex $l 1]]}
    }
    return $r
}

# num: X when it is a number, else a one-line error.
proc dr::ngspice::num {x} {
    if {![string is double -strict $x]} {error "non-numeric simulator result '$x'"}
    return $x
}
