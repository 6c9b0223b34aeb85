#!/usr/bin/env tclsh
# bench.tcl -- the bench engine: writes the ngspice decks of a variant's
# benches (its kind's blocks/<kind>/bench.tcl), runs them in parallel with
# progress lines, parses the results and writes one Tcl dict per bench:
# build/<v>/<view>/<bench>.dat
#
#   tclsh lib/bench.tcl VARIANT sch|pex short|full ?BENCH ...?
#     sch : hand-written build/<v>/dr_<v>.spice
#     pex : extracted   build/<v>/dr_<v>.pex.spice (same .subckt name and pins)
#   env JOBS: parallel ngspice processes (default: the cores)
#   env DR_NETLIST: use this netlist instead (planted-fault runs)
#   env DR_OUT: write decks and .dat here instead of build/<v>/<view>
#   env DR_TYPICAL_ONLY=1: only the decks of the typical corner (the R+C
#       comparison, lib/rc_compare.tcl; the planted faults)
#   env DR_ROWS="row ...": only what these spec rows need (context key
#       `rows`; a kind's deck writers ask dr::bench::wanted and leave out
#       the points and decks that only other rows or the datasheet read)
#   env DR_DRYRUN=1: write the decks and print one line "DECK bench corner"
#       per deck, run nothing (tests/t_31_full_superset)
#
# The kind's bench part declares `benches` (longest first: better packing on
# few cores), `forms` (short: make check; full: make characterize),
# optionally `corner_libs` (the kit corner files of its decks, lib/bench_lib.tcl), and
# the hooks decks_<bench> CTX (-> {deck corner} pairs) and parse_<bench>
# CTX DECKS (-> the .dat dict); bench_context CTX may add to the context.

source [file join [file dirname [file normalize [info script]]] load.tcl]
foreach f {cond ngspice bench_lib spec} {source [file join $::dr::io::ROOT lib $f.tcl]}

# context: the dict every hook gets: d kind view form F (the form's knobs)
# net (netlist) out (run folder) cell (subcircuit the decks call).
proc context {d view form} {
    set kind [dict get $d kind]
    set forms [dr::kind::var $kind forms]
    if {![dict exists $forms $form]} {error "bench form '$form' unknown, allowed [join [dict keys $forms] |]"}
    set b [file join $::dr::io::ROOT build [dict get $d name]]
    set cell [dr::variant::cell $d]
    set net [file join $b [expr {$view eq "sch" ? "$cell.spice" : "$cell.pex.spice"}]]
    if {[info exists ::env(DR_NETLIST)]} {set net [file normalize $::env(DR_NETLIST)]}
    if {![file readable $net]} {error "netlist $net missing (make [expr {$view eq "sch" ? "netlist" : "pex"}] VARIANT=[dict get $d name])"}
    set out [file join $b $view]
    if {[info exists ::env(DR_OUT)]} {set out [file normalize $::env(DR_OUT)]}
    if {[info exists ::dr::${kind}::corner_libs]} {set ::dr::bench::libs [dr::kind::var $kind corner_libs]}
    set ctx [dict create d $d kind $kind view $view form $form F [dict get $forms $form] net $net out $out cell $cell]
    if {[info exists ::env(DR_ROWS)] && [string trim $::env(DR_ROWS)] ne ""} {dict set ctx rows $::env(DR_ROWS)}
    if {[dr::kind::has $kind bench_context]} {set ctx [dr::kind::call $kind bench_context $ctx]}
    return $ctx
}

# selected: the benches to run, in the kind's order; an unknown one errors.
proc selected {kind asked} {
    set all [dr::kind::var $kind benches]
    foreach b $asked {
        if {$b ni $all} {error "bench '$b' unknown for kind $kind, allowed [join $all |]"}
    }
    if {![llength $asked]} {return $all}
    return [lmap b $all {expr {$b in $asked ? $b : [continue]}}]
}

# deck_corner_name: the corner name of deck entry E {bench deck info}: a
# kind's decks hook gives {deck info}, INFO the corner dict or a list whose
# first element is it (with the kind's case names, seeds ...).
proc deck_corner_name {e} {
    set info [lindex $e 2]
    if {[llength $info] % 2 == 0 && [dict exists $info mos]} {return [dr::bench::corner_name $info]}
    return [dr::bench::corner_name [lindex $info 0]]
}

# main: writes, runs and parses every selected bench; returns the exit status.
proc main {argv} {
    lassign $argv var view form
    if {$var eq "" || $view ni {sch pex} || $form eq ""} {
        error "usage: bench.tcl VARIANT sch|pex short|full ?BENCH ...?"
    }
    set d [dr::variant::load [file join $::dr::io::ROOT variants $var.tcl]]
    set spec [dr::spec::of $d]
    if {![dict size [dict get $spec rows]]} {
        puts "bench: $var has no spec, so no bench runs ([dict get $spec none]); the unmet list names it"
        return 0
    }
    dr::kind::source_part [dict get $d kind] benches/bench.tcl
    set ctx [context $d $view $form]
    set benches [selected [dict get $d kind] [lrange $argv 3 end]]
    dr::ngspice::prepare [dict get $ctx out]
    set decks {}
    foreach b $benches {
        foreach pair [dr::kind::call [dict get $d kind] decks_$b $ctx] {lappend decks [list $b {*}$pair]}
    }
    if {[info exists ::env(DR_TYPICAL_ONLY)] && $::env(DR_TYPICAL_ONLY)} {
        set decks [lmap e $decks {expr {[dr::bench::is_typical [deck_corner_name $e]] ? $e : [continue]}}]
    }
    if {[info exists ::env(DR_DRYRUN)] && $::env(DR_DRYRUN)} {
        foreach e $decks {puts "DECK [lindex $e 0] [deck_corner_name $e]"}
        return 0
    }
    set t0 [clock milliseconds]
    dr::ngspice::run_many [lmap e $decks {lindex $e 1}] "bench $var $view $form"
    set failed 0
    foreach b $benches {
        set mine [lsearch -all -inline -index 0 $decks $b]
        if {[catch {dr::kind::call [dict get $d kind] parse_$b $ctx $mine} dat]} {
            puts stderr "error: $var $view $b: $dat"
            set failed 1
            continue
        }
        dict set dat form $form
        dict set dat netlist [dr::io::rel [dict get $ctx net]]
        dr::io::write_atomic [file join [dict get $ctx out] $b.dat] "$dat\n"
    }
    puts "bench: $var $view $form, [llength $decks] decks in [expr {([clock milliseconds] - $t0) / 1000}] s on [dr::ngspice::jobs] jobs"
    return $failed
}

dr::io::main {exit [main $argv]}
