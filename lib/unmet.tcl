#!/usr/bin/env tclsh
# unmet.tcl -- the one list of figures not yet met, generated from the spec
# data and the check results of every variant (build/<v>/pex/spec.res, the
# full form's build/<v>/pex/full/spec.res where it was run, or its committed
# copy docs/full/<v>.res, and the rows of the R+C extraction,
# build/<v>/pexrc/spec.res, lib/rc_compare.tcl):
#   * a size without a spec,
#   * a row that fails its limit, with the number of corners it misses at
#     and its worst figure,
#   * a row that could not be measured,
#   * a report row beyond the figure it is compared with,
#   * a size whose check has not run, and a size whose full form
#     (make characterize) has never run,
#   * a row whose worst corner in the full form is not a corner the short
#     form (make check) runs, so that a datasheet's worst corner is the
#     worst of those run.
# A row leaves the list only when its check passes.
#   tclsh lib/unmet.tcl write OUT.md     the page (make docs commits it as docs/unmet.md)
#   tclsh lib/unmet.tcl print            the list as `make check` prints it at its end

source [file join [file dirname [file normalize [info script]]] load.tcl]
foreach f {cond bench_lib spec} {source [file join $::dr::io::ROOT lib $f.tcl]}

# num: X with 4 significant digits and UNIT.
proc num {x unit} {
    if {![string is double -strict $x]} {return $x}
    return [string trim "[format %.4g $x] $unit"]
}

# row_entries: the unmet entries {variant row figure limit measured why} of
# result X of row ID (dict R) of variant D, in FORM (short|full|rc); the
# measured column names every corner that misses, worst first (the first
# four, then how many more).
proc row_entries {d id r x form} {
    set v [dict get $d name]
    set u [dict get $r unit]
    set lim "[dr::spec::sense $r] [dict get $r limit] $u (brief: [dict get $r brief])"
    set tag [dict get {short "" full " (full form)" rc " (R+C extraction, typical corner)"} $form]
    if {[dict exists $x measured] && ![dict get $x measured]} {
        return [list [list $v $id [dict get $r figure] $lim - "not measured$tag: [dict get $x note]"]]
    }
    if {[dict exists $x note] && [regexp {^\(not built: (.*)\)$} [dict get $x note] -> nb]} {
        return [list [list $v $id [dict get $r figure] $lim - "not built$tag: $nb"]]
    }
    set out {}
    foreach {key why} {fails "fails" unmet "beyond the figure it is compared with"} {
        set miss [expr {[dict exists $x $key] ? [dict get $x $key] : {}}]
        if {![llength $miss]} continue
        set shown [lmap m [lrange [by_worst $r $miss] 0 3] {string cat [num [lindex $m 1] $u] " @" [lindex $m 0]}]
        if {[llength $miss] > 4} {lappend shown "[expr {[llength $miss] - 4}] more"}
        lappend out [list $v $id [dict get $r figure] $lim [join $shown {; }] \
            "$why at [llength $miss] of [dict get $x n] corner(s)$tag"]
    }
    return $out
}

# by_worst: the entries {corner value limit} of MISS, the one farthest past
# row R's limit first (a monotonic row: as measured).
proc by_worst {r miss} {
    switch [dr::spec::sense $r] {
        min     {return [lsort -real -index 1 -increasing $miss]}
        max     {return [lsort -real -index 1 -decreasing $miss]}
        default {return $miss}
    }
}

# full_res: the path of variant V's full-form results: the build's, else
# the committed copy (docs/full/<v>.res, make docs), else "".
proc full_res {v} {
    foreach p [list [file join build $v pex full spec.res] [file join docs full $v.res]] {
        set p [file join $::dr::io::ROOT $p]
        if {[file readable $p]} {return $p}
    }
    return ""
}

# worst_unrun: the entries of rows (dict ROWS of variant V) whose worst
# corner in the full-form results FULL is not among the corners of the
# short-form results SHORT of the same row.
proc worst_unrun {v rows short full} {
    set out {}
    dict for {id r} $rows {
        if {![dict exists $full $id corner] || ![dict exists $short $id values]} continue
        set w [dict get $full $id corner]
        if {[dict exists $short $id values $w] || $w in {- layout}} continue
        lappend out [list $v $id [dict get $r figure] - "[num [dict get $full $id value] [dict get $r unit]] @$w" \
            "the full form's worst corner is not run by the short form (make check)"]
    }
    return $out
}

# variant_entries: the unmet entries of variant V.
proc variant_entries {v} {
    set d [dr::variant::load [file join $::dr::io::ROOT variants $v.tcl]]
    set spec [dr::spec::of $d]
    if {![dict size [dict get $spec rows]]} {return [list [list $v - "size without a spec" - - [dict get $spec none]]]}
    set out {}; set got {}
    foreach form {short full rc} p [list [file join $::dr::io::ROOT build $v pex spec.res] [full_res $v] \
            [file join $::dr::io::ROOT build $v pexrc spec.res]] {
        if {$form eq "full" && $p eq ""} {
            lappend out [list $v - "full form (every corner, 100 Monte Carlo samples)" - - "not run: make build/$v/pex/full/spec.res, then make docs"]
            continue
        }
        if {![file readable $p]} {lappend out [list $v - "not checked" - - "no [dr::io::rel $p] (make check)"]; continue}
        set res [dr::io::slurp $p]
        dict set got $form $res
        if {$form eq "full" && [dict exists $got short]} {
            lappend out {*}[worst_unrun $v [dict get $spec rows] [dict get $got short] $res]
        }
        set rows [expr {$form eq "rc" ? [dr::spec::rc_rows $d] : [dict get $spec rows]}]
        dict for {id r} $rows {
            if {![dict exists $res $id]} {lappend out [list $v $id [dict get $r figure] - - "no result ($form form)"]; continue}
            lappend out {*}[row_entries $d $id $r [dict get $res $id] $form]
        }
    }
    return $out
}

# entries: every unmet entry, variant by variant.
proc entries {} {
    set out {}
    foreach f [lsort [glob [file join $::dr::io::ROOT variants *.tcl]]] {
        lappend out {*}[variant_entries [file rootname [file tail $f]]]
    }
    return $out
}

# page: the markdown page of ENTRIES.
proc page {es} {
    set t "# Unmet figures\n\nGenerated by `make unmet` (lib/unmet.tcl) from the spec data and the check results\n"
    append t "of every size (short form, extracted netlist; the full form where `make characterize` ran).\n"
    append t "A row leaves this list only when its check passes. **No release is tagged while it holds a row.**\n\n"
    append t "[llength $es] row(s).\n\n| variant | row | figure | limit (brief) | measured worst | why listed |\n|---|---|---|---|---|---|\n"
    foreach e $es {append t "| [join [lmap c $e {string map {| /} $c}] { | }] |\n"}
    return $t
}

proc main {argv} {
    lassign $argv cmd out
    set es [entries]
    switch -- $cmd {
        write {dr::io::write_atomic $out [page $es]}
        print {
            puts "\n==== unmet figures: [llength $es] row(s) (no release while a row remains; build/unmet.md) ===="
            foreach e $es {
                lassign $e v id fig - got why
                puts [format "  %-10s %-14s %s: %s" $v $id [expr {$got eq "-" ? $fig : $got}] $why]
            }
        }
        default {error "usage: unmet.tcl write OUT.md | print"}
    }
}

# run as a tool (a test sources the procs without running main)
if {[file normalize [info script]] eq [file normalize $::argv0]} {dr::io::main {main $argv}}
