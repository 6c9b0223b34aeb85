# rc_merge.tcl -- plain Tcl, sourced by verify/extract_flat.tcl: the R+C
# netlist of one cell from Magic's two extractions of it, without the
# capacitance that Magic's extresist counts twice.
#
# Magic 8.3 `extresist` adds each net's coupling capacitance to its
# resistor nodes as capacitance to the substrate and still keeps the
# net's lumped substrate capacitance and its coupling capacitors
# (RTimothyEdwards/magic issue 550).  Measured on tap1_fwd: every coupling
# capacitor unchanged, every net's capacitance to gnd larger by exactly the
# sum of its resistor nodes' capacitance (rf 1.75 -> 2.49 fF), which raised
# the input capacitance by 10 % and lowered the output by 5 %.  The merge
# keeps the R+C netlist's devices, resistors and coupling capacitors, and
# gives each net the substrate capacitance of the C-only extraction,
# spread over the net's nodes in proportion to extresist's node
# capacitance (the net's own node takes what it carries beyond the C-only
# figure).  extresist numbers a net's nodes (NET.t<k>, NET.n<k>) in an
# order that can change from run to run, with last-digit differences in
# the capacitance; loop9's isolation from two such runs agreed to 8 digits.

namespace eval dr::rcmerge {}

# joined_lines: the lines of netlist text TXT, continuation lines (+ ...)
# joined to the line they continue (also verify/pex.tcl pex_canon).
proc dr::rcmerge::joined_lines {txt} {
    set lines {}
    foreach l [split [string trimright $txt \n] \n] {
        if {[string match +* $l] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string trimleft [string range $l 1 end]]"
        } else {
            lappend lines $l
        }
    }
    return $lines
}

# elements: the element lines of netlist text TXT (continuations joined),
# each split into words, and the other lines as they are: {elements other}.
proc dr::rcmerge::elements {txt} {
    set els {}; set other {}
    foreach l [joined_lines $txt] {
        if {[regexp {^[XRC]} $l]} {
            lappend els [regexp -all -inline {[^\s$]+} [lindex [split $l $] 0]]
        } else {
            lappend other $l
        }
    }
    return [list $els $other]
}

# canonical: elements ELS without their numbers (X, R, C: pex_canon
# numbers them again), the two nodes of a resistor or capacitor in sorted
# order, sorted.
proc dr::rcmerge::canonical {els} {
    set out {}
    foreach e $els {
        set k [string index [lindex $e 0] 0]
        set w [lrange $e 1 end]
        if {$k in {R C}} {set w [concat [lsort [lrange $w 0 1]] [lrange $w 2 end]]}
        lappend out [list $k {*}$w]
    }
    return [lsort $out]
}

# net_of: the net of node N (extresist names a net's nodes NET.t<k>, NET.n<k>).
proc dr::rcmerge::net_of {n} {
    regsub {\.[nt][0-9]+$} $n {} net
    return $net
}

# ff: capacitor value text V (Magic: <number>f or <number>a) in fF.
proc dr::rcmerge::ff {v} {
    if {[regexp {^([-0-9.eE+]+)f$} $v -> x]} {return $x}
    if {[regexp {^([-0-9.eE+]+)a$} $v -> x]} {return [expr {$x * 1e-3}]}
    if {[string is double -strict $v]} {return [expr {$v * 1e15}]}
    error "rc_merge: capacitor value '$v' not understood"
}

# split_caps: {ground coupling} of the capacitors in ELS: ground, dict net
# -> {node fF ...} of those between a node and the substrate net GND (any
# node of it); coupling, {"netA netB" fF ...} of the others (nets sorted).
proc dr::rcmerge::split_caps {els gnd} {
    set ground [dict create]; set coupling {}
    foreach e $els {
        if {![string match C* [lindex $e 0]]} continue
        lassign $e - a b v
        set c [ff $v]
        set ga [expr {[net_of $a] eq $gnd}]; set gb [expr {[net_of $b] eq $gnd}]
        if {$ga && $gb} continue
        if {$ga || $gb} {
            set n [expr {$ga ? $b : $a}]
            dict lappend ground [net_of $n] $n $c
        } else {
            lappend coupling [lsort [list [net_of $a] [net_of $b]]] $c
        }
    }
    return [list $ground $coupling]
}

# sums: dict key -> total of the pairs {key value ...} of L.
proc dr::rcmerge::sums {l} {
    set s [dict create]
    foreach {k v} $l {
        dict set s $k [expr {([dict exists $s $k] ? [dict get $s $k] : 0.0) + $v}]
    }
    return $s
}

# net_totals: dict net -> fF to the substrate net GND of the elements ELS.
proc dr::rcmerge::net_totals {els gnd} {
    set ground [lindex [split_caps $els $gnd] 0]
    return [dict map {net l} $ground {tcl::mathop::+ 0.0 {*}[dict values [sums $l]]}]
}

# first_difference: "KEY A against B" for the first key (sorted) whose
# totals in dicts A and B differ by more than the fraction FRAC (plus
# 1 aF), a missing key counting as 0; "" when none does.
proc dr::rcmerge::first_difference {a b frac} {
    foreach k [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        set x [expr {[dict exists $a $k] ? [dict get $a $k] : 0.0}]
        set y [expr {[dict exists $b $k] ? [dict get $b $k] : 0.0}]
        if {abs($x - $y) > $frac * max(abs($x), abs($y)) + 1e-6} {
            return "$k [format %.4g $x] fF against [format %.4g $y] fF"
        }
    }
    return ""
}

# spread: capacitor lines of net NET: total TOTAL fF over the nodes of
# NODES ({node fF ...} of the R+C extraction) in proportion to their share.
proc dr::rcmerge::spread {net nodes total gnd} {
    set w [sums $nodes]
    if {[dict exists $w $net]} {dict set w $net [expr {max(0.0, [dict get $w $net] - $total)}]}
    set sum [tcl::mathop::+ 0.0 {*}[dict values $w]]
    if {$sum <= 0} {return [list [list $net $gnd $total]]}
    set out {}
    dict for {n c} $w {
        if {$c > 0} {lappend out [list $n $gnd [expr {$total * $c / $sum}]]}
    }
    return $out
}

# check_nodes: errors when a substrate capacitor that merge placed (Cg..)
# sits on a node that no device, resistor, pin (the subcircuit line in
# OTHER) or capacitor of Magic's own in OUT touches.
proc dr::rcmerge::check_nodes {out other} {
    set known [dict create]
    foreach l $other {
        if {[string match .subckt* $l]} {foreach n [lrange $l 2 end] {dict set known $n 1}}
    }
    foreach l $out {
        if {[string match Cg* $l]} continue
        set w [lrange $l 1 end]
        foreach n [expr {[string match X* $l] ? [lrange $w 0 end] : [lrange $w 0 1]}] {dict set known $n 1}
    }
    foreach l $out {
        if {![string match Cg* $l]} continue
        foreach n [lrange $l 1 2] {
            if {![dict exists $known $n]} {error "rc_merge: capacitor '$l' on node '$n', which nothing else touches"}
        }
    }
}

# merge: the R+C netlist text from RC_TXT (Magic, extresist on) and C_TXT
# (Magic, the same cell, capacitance only); GND the substrate net.
# Errors when the two disagree on a coupling capacitance by more than 1 %.
proc dr::rcmerge::merge {rc_txt c_txt gnd} {
    # sorted: Magic writes the capacitors in hash-table order, which changes
    # from run to run, and the sums below must not depend on it
    lassign [elements $rc_txt] rc_els other
    lassign [elements $c_txt] c_els -
    set rc_els [canonical $rc_els]; set c_els [canonical $c_els]
    lassign [split_caps $rc_els $gnd] rc_ground rc_coup
    set diff [first_difference [sums $rc_coup] [sums [lindex [split_caps $c_els $gnd] 1]] 0.01]
    if {$diff ne ""} {error "rc_merge: coupling with R against without: $diff"}
    # Magic's devices, resistors and coupling capacitors
    set out {}
    foreach e $rc_els {
        lassign $e k a b
        if {$k ne "C" || ([net_of $a] ne $gnd && [net_of $b] ne $gnd)} {lappend out [join $e]}
    }
    set k 0
    dict for {net total} [net_totals $c_els $gnd] {
        set nodes [expr {[dict exists $rc_ground $net] ? [dict get $rc_ground $net] : [list $net 0.0]}]
        foreach c [spread $net $nodes $total $gnd] {
            lassign $c a b v
            lappend out "Cg$k $a $b [format %.6g $v]f"
            incr k
        }
    }
    check_nodes $out $other
    set head [lmap l $other {expr {[string match .ends* $l] || [string match .end $l] ? [continue] : $l}}]
    set tail [lmap l $other {expr {[string match .ends* $l] || [string match .end $l] ? $l : [continue]}}]
    return "[join [concat $head $out $tail] \n]\n"
}
