# bench.tcl -- the T attenuator's bench for lib/bench.tcl: S-parameters
# between Z0 ports over 1..6 GHz at every resistor corner and temperature
# (both forms: the decks take well under a second each).

namespace eval dr::atten {
    variable benches {sparam}
    variable forms {short {} full {}}
}

# decks_sparam: one AC deck per resistor corner and temperature.
proc dr::atten::decks_sparam {ctx} {
    set r {}
    foreach rc [dr::cond::get res_corners] {
        foreach t [dr::cond::get temps_c] {
            set c [dr::bench::corner mos_tt cap_typ $rc 1.0 $t]
            set n [dr::bench::corner_name $c]
            set map [dict create HEADER [dr::bench::header $c [dict get $ctx net]] \
                Z0 [dict get $ctx d z0] CELL [dict get $ctx cell] OUT sparam_$n.dat]
            set text [dr::bench::fill [dr::bench::template atten atten_tb_sparam.spice] $map]
            lappend r [list [dr::bench::write_deck [dict get $ctx out] sparam_$n $text] $c]
        }
    }
    return $r
}

# sweep: rows {f il rl} of the data file a deck wrote.
proc dr::atten::sweep {path} {
    set rows {}
    foreach l [lrange [split [string trim [dr::io::slurp $path]] \n] 1 end] {
        lassign $l f il rl
        foreach x [list $f $il $rl] {dr::ngspice::num $x}
        lappend rows [list $f $il $rl]
    }
    if {[llength $rows] < 2} {error "[file tail $path]: no data"}
    return $rows
}

# at_freq: column COL of ROWS at F [Hz], linear interpolation.
proc dr::atten::at_freq {rows f {col 1}} {
    set prev {}
    foreach r $rows {
        if {[lindex $r 0] >= $f - 1.0} {
            if {$prev eq {} || abs([lindex $r 0] - $f) < 1.0} {return [lindex $r $col]}
            lassign $prev f0; set y0 [lindex $prev $col]
            set f1 [lindex $r 0]; set y1 [lindex $r $col]
            return [expr {$y0 + ($y1 - $y0) * ($f - $f0) / ($f1 - $f0)}]
        }
        set prev $r
    }
    error "frequency $f Hz outside the sweep"
}

proc dr::atten::parse_sparam {ctx decks} {
    set want [dict get $ctx d atten_db]
    set d [dict create]
    foreach e $decks {
        lassign $e - deck c
        dr::ngspice::res_lines $deck
        set n [dr::bench::corner_name $c]
        set rows [sweep [file join [dict get $ctx out] sparam_$n.dat]]
        set ils [lmap r $rows {lindex $r 1}]
        set l24 [at_freq $rows [dr::cond::get f0_hz]]
        dict set d corners $n $c
        dict set d sweep $n $rows
        dict set d loss24 $n $l24
        dict set d loss_err $n [expr {abs($l24 - $want)}]
        dict set d flat $n [expr {[tcl::mathfunc::max {*}$ils] - [tcl::mathfunc::min {*}$ils]}]
        dict set d rl_min $n [tcl::mathfunc::min {*}[lmap r $rows {lindex $r 2}]]
    }
    return $d
}
