# bench_lib.tcl -- the shared half of the bench engine (lib/bench.tcl): the
# corner model, deck templates with @KEY@ fields, the settled-level
# extrapolation and small numerics.  A kind's benches (blocks/<kind>/bench.tcl)
# write decks with these and parse what the decks print.

namespace eval dr::bench {
    variable typical [dict create mos mos_tt cap cap_typ res res_typ vrel 1.0 temp 27]
    # the kit corner files a deck loads, each with the corner key that names
    # its section; a kind that uses other devices (thick-gate MOS) declares
    # its own list as the variable corner_libs (lib/bench.tcl sets it here)
    variable libs {cornerMOSlv.lib mos cornerCAP.lib cap cornerRES.lib res}
}

# corner: a corner dict (MOS, MIM and rppd sections, relative supply/bias, C).
proc dr::bench::corner {mos cap res vrel temp} {
    return [dict create mos $mos cap $cap res $res vrel $vrel temp $temp]
}

# corner_name: "tt_typ_typ_v1.0_t27" of corner C.
proc dr::bench::corner_name {c} {
    set m [string map {mos_ {}} [dict get $c mos]]
    set k [string map {cap_ {}} [dict get $c cap]]
    set r [string map {res_ {}} [dict get $c res]]
    return "${m}_${k}_${r}_v[dict get $c vrel]_t[dict get $c temp]"
}

# with_corners: corner list L followed by the corners of EXTRA that L lacks
# (by name): the full form holds every short-form corner (a superset).
proc dr::bench::with_corners {l extra} {
    set names [lmap c $l {corner_name $c}]
    foreach c $extra {
        if {[corner_name $c] ni $names} {lappend l $c; lappend names [corner_name $c]}
    }
    return $l
}

# wanted: 1 when the bench run of context CTX measures one of the spec rows
# ROWS: every row unless the run names its rows (env DR_ROWS, context key
# `rows`: the R+C comparison and the planted faults).  The row "" stands for
# what no row reads (datasheet tables): wanted only by a run of every row.
proc dr::bench::wanted {ctx args} {
    if {![dict exists $ctx rows]} {return 1}
    foreach row $args {
        if {$row ne "" && $row in [dict get $ctx rows]} {return 1}
    }
    return 0
}

# typical_name: the name of the typical corner.
proc dr::bench::typical_name {} {
    return [corner_name $::dr::bench::typical]
}

# is_typical: 1 when corner name N is the typical corner.
proc dr::bench::is_typical {n} {
    return [expr {$n eq [typical_name]}]
}

# header: the model sections of corner C (mismatch sections when MM), the
# netlist NETLIST, the temperature and the transient tolerances.
proc dr::bench::header {c netlist {mm 0}} {
    variable libs
    set lines {}
    foreach {file key} $libs {
        set sec [dict get $c $key]
        if {$mm && $key in {mos cap}} {append sec _mismatch}
        lappend lines ".lib $file $sec"
    }
    lappend lines ".include $netlist" ".temp [dict get $c temp]" ".option [dict get $::dr::cond::cond tran_option]"
    return [join $lines \n]
}

# template: the text of bench template FILE of KIND (blocks/<kind>/benches/).
proc dr::bench::template {kind file} {
    return [dr::io::slurp [file join [dr::kind::dir $kind] benches $file]]
}

# fill: TEXT with every @KEY@ replaced by the value of KEY in dict MAP; a
# field left unfilled is an error.
proc dr::bench::fill {text map} {
    set m {}
    dict for {k v} $map {lappend m "@$k@" $v}
    set out [string map $m $text]
    if {[regexp {@[A-Z0-9]+@} $out bad]} {error "deck placeholder $bad not filled"}
    return $out
}

# write_deck: writes TEXT as DIR/NAME.cir; returns the path.
proc dr::bench::write_deck {dir name text} {
    set p [file join $dir $name.cir]
    dr::io::write_atomic $p $text
    return $p
}

# windows: W1A..W3B, three averaging windows of NWIN periods of F [Hz]
# ending at TSTOP/3, 2 TSTOP/3 and TSTOP.
proc dr::bench::windows {tstop f nwin} {
    set w [expr {$nwin / double($f)}]
    set d {}
    foreach k {1 2 3} {
        set e [expr {$tstop * $k / 3.0}]
        dict set d W${k}A [expr {$e - $w}]
        dict set d W${k}B $e
    }
    return $d
}

# settled: Aitken extrapolation of three equally spaced window averages.
# Falls back to the last window when the sequence is not a decaying
# exponential (settled to numerical noise, or oscillating).  Returns
# {value ok}: ok = 0 when the run had visibly not settled.
proc dr::bench::settled {a b c} {
    foreach x [list $a $b $c] {dr::ngspice::num $x}
    set d1 [expr {$b - $a}]; set d2 [expr {$c - $b}]
    if {abs($d1) < 1e-9 || $d1 * $d2 <= 0 || abs($d2) >= 0.95 * abs($d1)} {
        return [list $c [expr {abs($d2) < 1e-7}]]
    }
    return [list [expr {$c - $d2 * $d2 / ($d2 - $d1)}] 1]
}

# db20: 20 log10 X.
proc dr::bench::db20 {x} {return [expr {20.0 * log10($x)}]}

# stdev: sample standard deviation of list L.
proc dr::bench::stdev {l} {
    set n [llength $l]
    set m [expr {[tcl::mathop::+ {*}$l] / double($n)}]
    set s 0.0
    foreach x $l {set s [expr {$s + ($x - $m) ** 2}]}
    return [expr {sqrt($s / ($n - 1))}]
}

# mean: arithmetic mean of list L.
proc dr::bench::mean {l} {
    return [expr {[tcl::mathop::+ {*}$l] / double([llength $l])}]
}

# read_dat: the .dat dict of BENCH in DIR, or a one-line error.
proc dr::bench::read_dat {dir bench} {
    set p [file join $dir $bench.dat]
    if {![file readable $p]} {error "no $bench.dat in [dr::io::rel $dir] (run the benches)"}
    return [dr::io::slurp $p]
}
