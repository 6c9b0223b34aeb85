# parse.tcl -- the harvester's parser: what harvest_tb_load prints (RES
# lines) into load.dat: the sweep points of every case and the figures of
# the stated point (spec rows), per corner.

namespace eval dr::harvest {}

# point_of: the dict of one printed sweep point R (RES amp ...) at F [Hz]:
# a amplitude, v settled output, rip ripple pp, p absorbed power, t90,
# rfpk, y the cell's fundamental input admittance {re im}.
proc dr::harvest::point_of {r f} {
    lassign $r - a w1 w2 w3 rip p t90 rfpp v1c v1s i1c i1s ib
    foreach x [list $w1 $w2 $w3 $rip $p $rfpp $v1c $v1s $i1c $i1s] {dr::ngspice::num $x}
    lassign [dr::bench::settled $w1 $w2 $w3] v ok
    # phasors V = v1c - j v1s, I = i1c - j i1s;  Y = I / V
    set den [expr {$v1c * $v1c + $v1s * $v1s}]
    set yre [expr {($i1c * $v1c + $i1s * $v1s) / $den}]
    set yim [expr {($v1c * (-$i1s) - (-$v1s) * $i1c) / $den}]
    set t [expr {[string is double -strict $t90] && $t90 > 0 ? $t90 : ""}]
    return [dict create a $a v $v ok $ok rip $rip p $p t90 $t rfpk [expr {$rfpp / 2.0}] yre $yre yim $yim f $f ib [dr::ngspice::num $ib]]
}

# interp: Y at X on the sorted {x y} pairs XY, linear, extrapolated from the
# end segments.
proc dr::harvest::interp {xy x} {
    set n [llength $xy]
    if {$n < 2} {error "interp: fewer than two points"}
    set i 1
    while {$i < $n - 1 && [lindex $xy $i 0] < $x} {incr i}
    lassign [lindex $xy $i-1] x0 y0
    lassign [lindex $xy $i] x1 y1
    if {$x1 == $x0} {return $y1}
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# at: the value of field KEY of POINTS at abscissa X of field XKEY (dBm when
# XKEY is p); only points with a positive abscissa.
proc dr::harvest::at {points xkey x key} {
    set xy {}
    foreach p $points {
        set xv [dict get $p $xkey]
        if {$xkey eq "p"} {
            if {$xv <= 0} continue
            set xv [expr {10.0 * log10($xv / 1e-3)}]
        }
        set yv [dict get $p $key]
        if {$yv eq ""} continue
        lappend xy [list $xv $yv]
    }
    return [interp [lsort -real -index 0 $xy] $x]
}

# stated_figures: the figures of the stated case's POINTS at the stated
# power PDBM [dBm absorbed] with load RL [ohm]: dict figure -> value.
proc dr::harvest::stated_figures {points pdbm rl} {
    set f [dict create]
    set a [at $points p $pdbm a]
    set v [at $points p $pdbm v]
    dict set f amp $a
    dict set f vout $v
    dict set f pce [expr {100.0 * $v * $v / $rl / (1e-3 * 10 ** ($pdbm / 10.0))}]
    dict set f ripple [at $points p $pdbm rip]
    dict set f ripple_pct [expr {100.0 * [dict get $f ripple] / $v}]
    dict set f settle [at $points p $pdbm t90]
    dict set f stress [expr {2.0 * [at $points p $pdbm rfpk]}]
    set yim [at $points p $pdbm yim]
    set w [expr {2 * acos(-1) * [dict get [lindex $points 0] f]}]
    # the parallel resistance from the absorbed power (the DFT's real part
    # is the small difference of a large reactive current: 3x off on harvest1)
    set rfpk [at $points p $pdbm rfpk]
    set yre [expr {2.0 * 1e-3 * 10 ** ($pdbm / 10.0) / ($rfpk * $rfpk)}]
    dict set f rin [expr {1.0 / $yre}]
    dict set f cin [expr {$yim / $w}]
    dict set f q_in [expr {$yim / $yre}]
    set den [expr {$yre * $yre + $yim * $yim}]
    dict set f zre [expr {$yre / $den}]
    dict set f zim [expr {-$yim / $den}]
    # input power for 1 V at the load: the sweep's power at v = 1 V
    set pv {}
    foreach p $points {if {[dict get $p p] > 0} {lappend pv [list [dict get $p v] [expr {10.0 * log10([dict get $p p] / 1e-3)}]]}}
    dict set f pin_1v [interp [lsort -real -index 0 $pv] [dict get [conds] vout_ref_v]]
    return $f
}

# parse_load: the sweeps of every deck and the figures per corner.
proc dr::harvest::parse_load {ctx decks} {
    set k [conds]
    set pdbm [dict get $k p_stated_dbm]
    set d [dict create]
    foreach e $decks {
        lassign $e - deck info
        lassign $info c name seed
        set n [dr::bench::corner_name $c]
        if {$seed ne ""} {set n "${n}_mc$seed"}
        set f [lindex [lsearch -inline -index 0 [cases $c] $name] 2]
        set pts {}
        foreach r [dr::ngspice::res_lines $deck] {
            if {[lindex $r 0] eq "amp"} {lappend pts [point_of $r $f]}
        }
        if {[llength $pts] < 2} {error "deck [file tail $deck]: [llength $pts] sweep points"}
        dict set d corners $n $c
        dict set d sweep $n $name $pts
    }
    dict for {n cs} [dict get $d sweep] {
        set st [stated_figures [dict get $cs stated] $pdbm [dict get $k load_ohm]]
        dict for {fig v} $st {dict set d $fig $n $v}
        # the other loads read at the stated drive (same rf amplitude)
        set a [dict get $st amp]
        foreach {case fig} {open voc heavy vout_heavy f915 vout_915} {
            if {[dict exists $cs $case]} {dict set d $fig $n [at [dict get $cs $case] a $a v]}
        }
    }
    return $d
}
