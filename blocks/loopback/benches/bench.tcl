# bench.tcl -- the loopback path's bench for lib/bench.tcl: S-parameters
# on and off between Z0 ports (template loopback_tb_sparam.spice), the
# corners of the switch kind (blocks/rfsw/benches/bench.tcl), and in the
# same deck one switch alone as the reference of the expected loss.

dr::kind::source_part rfsw benches/bench.tcl

namespace eval dr::loopback {
    variable benches {sparam}
    variable forms {short {} full {}}
}

# bench_context: writes the hand-written netlist of the loopback's switch
# (kind rfsw, the same keys) beside the decks.
proc dr::loopback::bench_context {ctx} {
    set sw [switch_dict [dict get $ctx d]]
    file mkdir [dict get $ctx out]
    set p [file join [dict get $ctx out] [dr::variant::cell $sw].spice]
    dr::io::write_atomic $p [dr::netlist::spice $sw]
    return [dict merge $ctx [dict create swnet $p swcell [dr::variant::cell $sw]]]
}

proc dr::loopback::decks_sparam {ctx} {
    return [dr::rfsw::decks_of $ctx sparam [dict create SWNET [dict get $ctx swnet] SWCELL [dict get $ctx swcell]]]
}

# parse_sparam: loss at 2.4 GHz against atten_db + 2 x the switch's loss,
# flatness, isolation off, worst |S11| on.
proc dr::loopback::parse_sparam {ctx decks} {
    set want [dict get $ctx d atten_db]
    set f0 [dr::cond::get f0_hz]
    set d [dict create]
    foreach e $decks {
        lassign $e - deck c
        dr::ngspice::res_lines $deck
        set n [dr::bench::corner_name $c]
        set rows {}
        foreach l [lrange [split [string trim [dr::io::slurp [file join [dict get $ctx out] sparam_$n.dat]]] \n] 1 end] {
            foreach x $l {dr::ngspice::num $x}
            lappend rows [lrange $l 0 4]
        }
        if {[llength $rows] < 2} {error "sparam_$n.dat: no data"}
        set il [dr::atten::at_freq $rows $f0 1]
        set ilsw [dr::atten::at_freq $rows $f0 4]
        set ils [lmap r $rows {lindex $r 1}]
        dict set d corners $n $c
        dict set d sweep $n $rows
        dict set d loss24 $n $il
        dict set d expect24 $n [expr {$want + 2.0 * $ilsw}]
        dict set d loss_err $n [expr {abs($il - ($want + 2.0 * $ilsw))}]
        dict set d flat $n [expr {[tcl::mathfunc::max {*}$ils] - [tcl::mathfunc::min {*}$ils]}]
        dict set d iso24 $n [dr::atten::at_freq $rows $f0 3]
        dict set d s11 $n [tcl::mathfunc::max {*}[lmap r $rows {lindex $r 2}]]
    }
    return $d
}
