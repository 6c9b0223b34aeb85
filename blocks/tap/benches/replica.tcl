# replica.tcl -- the replica bench (kind tap, also the pair's): what the user
# of a replica tap reads, out - out_ref, at zero RF (the residual pedestal,
# at the corners and over fixed-seed Monte Carlo at every temperature) and
# at the reference amplitude (the reading's change).  A cell without a
# replica runs no deck.

namespace eval dr::tap {}

# readings: the {out out_ref} pin pairs of the cell of D (empty without a
# replica).
proc dr::tap::readings {d} {
    set names [dr::pins::names $d]
    set r {}
    foreach n $names {
        if {[regexp {^out_ref(.*)$} $n -> sfx] && "out$sfx" in $names} {lappend r [list out$sfx $n]}
    }
    return $r
}

# replica_dut: the instance of the whole cell of CTX at corner C with
# every input on the source resistance from src, every output on the pad
# load and every body pin on its own source (the first one's node is vb).
proc dr::tap::replica_dut {ctx c} {
    set d [dict get $ctx d]
    set bodies [body_pins $d]
    set nodes {}; set loads ""
    if {![llength $bodies]} {append loads "[body_source $d vb 1.0]\n"}
    foreach p [dr::pins::table $d] {
        lassign $p name dir
        if {$name eq "gnd"} {lappend nodes 0; continue}
        if {$name in $bodies} {
            set n [expr {$name eq [lindex $bodies 0] ? "vb" : $name}]
            lappend nodes $n
            append loads "[body_source $d $n [dict get $c vrel] $name]\n"
            continue
        }
        lappend nodes $name
        if {$dir eq "input"} {
            append loads "Rs_$name src $name [dr::cond::get source_ohm]\n"
        } else {
            append loads "Rp_$name $name 0 [dict get $::dr::tap::cond pad_r_ohm]\nCp_$name $name 0 [dict get $::dr::tap::cond pad_c_f]\n"
        }
    }
    return "X1 $nodes [dict get $ctx cell]\n$loads"
}

# replica_windows: TSTOP (the settling length of the form) and the
# averaging windows of the replica's corner decks.
proc dr::tap::replica_windows {ctx} {
    set t [dict get $ctx F settle_t]
    return [dict merge [dict create TSTOP $t] [dr::bench::windows $t [dr::cond::get f0_hz] [dict get $ctx F nwin]]]
}

# replica_fields: the @DUT@ @SAVES@ @ZEROS@ @WINS@ fields of CTX's decks at
# corner C: per reading k the window averages of out and out_ref and the
# waveform of out - out_ref (replica_<corner>_<k>.wave, for its settling).
proc dr::tap::replica_fields {ctx c} {
    set saves {}; set zeros {}; set wins ""; set waves ""
    set k 0
    foreach rd [readings [dict get $ctx d]] {
        incr k
        foreach node $rd tag {o r} {
            lappend saves $node
            lappend zeros "\$&v($node)"
            foreach w {1 2 3} {append wins "meas tran ${tag}${k}w$w avg v($node) from=@W${w}A@ to=@W${w}B@\n"}
        }
        append wins "echo RES win $k \$&o${k}w1 \$&o${k}w2 \$&o${k}w3 \$&r${k}w1 \$&r${k}w2 \$&r${k}w3\n"
        lassign $rd o r
        set wave replica_[dr::bench::corner_name $c]_$k.wave
        append waves "let rd$k = v($o) - v($r)\nwrdata $wave rd$k\necho RES wave $k $wave\n"
    }
    if {$waves ne ""} {append wins "linearize [join $saves]\n$waves"}
    return [dict create DUT [replica_dut $ctx $c] SAVES [join $saves] ZEROS [join $zeros] \
        WINS [dr::bench::fill $wins [replica_windows $ctx]]]
}

# decks_replica: the reading at the corners (zero RF and the reference
# amplitude) and the Monte Carlo residual at every temperature (a run of
# named rows without the residual rows leaves it out).
proc dr::tap::decks_replica {ctx} {
    if {![llength [readings [dict get $ctx d]]]} {return {}}
    set r [lmap c [corners [dict get $ctx form] replica [dict get $ctx d]] {
        cell_deck $ctx replica tap_tb_replica.spice $c [dict merge [replica_fields $ctx $c] [replica_windows $ctx]]
    }]
    if {![dr::bench::wanted $ctx ped_reject ped_resid]} {return $r}
    set f [dict merge [replica_fields $ctx $dr::bench::typical] [tran_windows $ctx]]
    set seeds {}
    for {set i 1} {$i <= [dict get $ctx F mc_ped]} {incr i} {lappend seeds [expr {[dr::cond::get mc_seed] + $i}]}
    foreach t [dr::cond::get temps_c] {
        set c [dr::bench::corner mos_tt cap_typ res_typ 1.0 $t]
        set ckt [lindex [cell_deck $ctx replica_ckt tap_tb_replica_ckt.spice $c $f 1] 0]
        lappend r [cell_deck $ctx replica_mc tap_tb_replica_mc.spice $c [dict merge $f [dict create CKT [file tail $ckt] SEEDS $seeds]] 1]
    }
    return $r
}

# readings_of: the residuals {out - out_ref ...} and sensing pedestals
# {out ...} of one zero-RF line's node voltages VALS (out, out_ref pairs).
proc dr::tap::readings_of {vals} {
    set res {}; set ped {}
    foreach {o r} $vals {
        lappend res [expr {[dr::ngspice::num $o] - [dr::ngspice::num $r]}]
        lappend ped [dr::ngspice::num $o]
    }
    return [list $res $ped]
}

# parse_replica_corner: {resid change ped settle reached} of a corner deck
# in folder DIR: the largest |residual|, the least reading change, the
# largest sensing pedestal, and the slowest reading's 90 % settling time
# (period averages of out - out_ref, as the settling bench) with 0 when it
# had not settled within the run.
proc dr::tap::parse_replica_corner {deck dir} {
    set lines [dr::ngspice::res_lines $deck]
    lassign [readings_of [lrange [lsearch -inline -index 0 $lines zero] 2 end]] res ped
    set chg {}; set t90 0.0; set reached 1
    foreach l [lsearch -all -inline -index 0 $lines win] {
        lassign $l - k o1 o2 o3 r1 r2 r3
        set z [lindex $res [expr {$k - 1}]]
        set level [expr {[window_level $o1 $o2 $o3] - [window_level $r1 $r2 $r3]}]
        lappend chg [expr {$level - $z}]
        set wave [file join $dir [lindex [lsearch -inline -index 1 [lsearch -all -inline -index 0 $lines wave] $k] 2]]
        set avgs [period_averages $wave [dr::cond::get f0_hz]]
        file delete $wave
        lassign [settle_time $avgs $z $level] t ok
        if {$t > $t90} {set t90 $t}
        if {!$ok} {set reached 0}
    }
    set absres [lmap x $res {expr {abs($x)}}]
    return [list [tcl::mathfunc::max {*}$absres] [tcl::mathfunc::min {*}$chg] [tcl::mathfunc::max {*}$ped] $t90 $reached]
}

# parse_replica_mc: {resid ped n}: |mean| + 3 sigma of the residual (worst
# reading) and the mean sensing pedestal over the states of a Monte Carlo deck.
proc dr::tap::parse_replica_mc {deck} {
    set per {}; set peds {}
    foreach l [dr::ngspice::res_lines $deck] {
        if {[lindex $l 0] ne "mc"} continue
        lassign [readings_of [lrange $l 3 end]] res ped
        set k 0
        foreach x $res {dict lappend per $k $x; incr k}
        lappend peds {*}$ped
    }
    if {![dict size $per] || [llength [dict get $per 0]] < 2} {error "replica mc: under 2 states finished"}
    set worst 0.0
    dict for {k xs} $per {
        set worst [expr {max($worst, abs([dr::bench::mean $xs]) + 3.0 * [dr::bench::stdev $xs])}]
    }
    return [list $worst [dr::bench::mean $peds] [llength [dict get $per 0]]]
}

proc dr::tap::parse_replica {ctx decks} {
    set d [dict create]
    foreach e $decks {
        lassign $e - deck c
        set n [dr::bench::corner_name $c]
        if {[string match *replica_mc_* [file tail $deck]]} {
            lassign [parse_replica_mc $deck] res ped states
            dict set d mc_corners $n $c
            dict set d resid_mc_v $n $res
            dict set d ped_mc_v $n $ped
            dict set d reject_db $n [expr {20.0 * log10(abs($ped) / max($res, 1e-9))}]
            dict set d mc_states $states
            continue
        }
        lassign [parse_replica_corner $deck [dict get $ctx out]] res chg ped t90 reached
        dict set d corners $n $c
        dict set d resid_v $n $res
        dict set d change_v $n $chg
        dict set d ped_v $n $ped
        dict set d settle $n $t90
        dict set d reached $n $reached
    }
    return $d
}
