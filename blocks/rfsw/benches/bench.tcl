# bench.tcl -- the RF switch's benches for lib/bench.tcl (templates
# benches/rfsw_tb_<bench>.spice): S-parameters on and off (AC, Z0 ports),
# large signal on and off (transient at f0), and the control (switching
# time, DC current).  .dat layout: figure -> corner -> value, "corners"
# (corner -> dict), "sweep" / "curve" per corner for the datasheet.
# The loopback kind reuses these procs with its own templates (KIND).

# at_freq: the attenuator's interpolation of a sweep column
dr::kind::source_part atten benches/bench.tcl

namespace eval dr::rfsw {
    # order: longest decks first
    variable benches {power switching sparam}
    # amps: source open-voltage amplitudes [V peak] of the power bench (the
    # available power is A^2 / (8 Z0): 0.2 V -18 dBm ... 6 V +11.5 dBm ...
    # 9 V +15 dBm); nskip, nwin: settling and DFT periods at f0 (the short
    # form's 12 + 4 periods read the extracted sw1's small-signal gain off by
    # -0.017 dB against 24 + 8, at 44 % of the run time)
    variable forms {
        short {amps {0.2 2.0 3.0 4.0 6.0 9.0} amps_off {0.2 1.0 1.5 2.0 2.5 3.5} nskip 12 nwin 4}
        full  {amps {0.2 1.0 2.0 2.5 3.0 3.5 4.0 6.0 9.0} amps_off {0.2 1.0 1.25 1.5 1.75 2.0 2.5 3.5}
               nskip 24 nwin 8}
    }
    # the conditions of the switch benches (shared ones: lib/cond.tcl)
    variable cond [dict create \
        band_hz   {1e9 6e9} \
        report_hz {1e9 2.4e9 6e9} \
        vctl_rel  {0.9091 1.0 1.0909} \
        comp_db   1.0 \
    ]
}

# corners: the corner list of FORM.  Short form: typical plus the two
# stacked extremes (ss/wcs/3.0 V/85 C: highest Ron; ff/bcs/3.6 V/-40 C:
# lowest Ron, fastest junctions).  Full form: every MOS hv corner at every
# temperature (control 3.3 V) and at both control levels (27 C), the two
# stacked extremes, the MIM and resistor corners at tt/27 C.
proc dr::rfsw::corners {form} {
    set typ $::dr::bench::typical
    lassign [dict get $::dr::rfsw::cond vctl_rel] vlo - vhi
    set ext [list [dr::bench::corner mos_ss cap_wcs res_wcs $vlo 85] [dr::bench::corner mos_ff cap_bcs res_bcs $vhi -40]]
    if {$form eq "short"} {return [concat [list $typ] $ext]}
    set l [list $typ]
    foreach m [dr::cond::get mos_corners] {
        foreach t [dr::cond::get temps_c] {
            if {$m ne "mos_tt" || $t != 27} {lappend l [dr::bench::corner $m cap_typ res_typ 1.0 $t]}
        }
        foreach v [list $vlo $vhi] {lappend l [dr::bench::corner $m cap_typ res_typ $v 27]}
    }
    foreach c [dr::cond::get cap_corners] {
        if {$c ne "cap_typ"} {lappend l [dr::bench::corner mos_tt $c res_typ 1.0 27]}
    }
    foreach r [dr::cond::get res_corners] {
        if {$r ne "res_typ"} {lappend l [dr::bench::corner mos_tt cap_typ $r 1.0 27]}
    }
    return [dr::bench::with_corners $l [corners short]]
}

# deck: writes deck NAME_<corner> of template TPL of KIND at corner C with
# the extra fields EXTRA; returns {path corner}.
proc dr::rfsw::deck {ctx kind name tpl c extra} {
    set d [dict get $ctx d]
    set map [dict create HEADER [dr::bench::header $c [dict get $ctx net]] CELL [dict get $ctx cell] \
        Z0 [dict get $d z0] VCTL [format %.4f [expr {[dict get $d vctl] * [dict get $c vrel]}]] \
        F0 [dr::cond::get f0_hz]]
    set text [dr::bench::fill [dr::bench::template $kind $tpl] [dict merge $map $extra]]
    return [list [dr::bench::write_deck [dict get $ctx out] ${name}_[dr::bench::corner_name $c] $text] $c]
}

# decks_of: one deck of BENCH per corner of the form (template <kind>_tb_<bench>).
proc dr::rfsw::decks_of {ctx bench {extra {}}} {
    set kind [dict get $ctx kind]
    set r {}
    foreach c [corners [dict get $ctx form]] {
        set x [dict merge [dict create OUT ${bench}_[dr::bench::corner_name $c].dat] $extra]
        lappend r [deck $ctx $kind $bench ${kind}_tb_$bench.spice $c $x]
    }
    return $r
}

proc dr::rfsw::decks_sparam {ctx} {return [decks_of $ctx sparam]}
proc dr::rfsw::decks_switching {ctx} {return [decks_of $ctx switching]}
# decks_power: one deck per corner and state (on: insertion gain at port
# 2 up to the largest amplitude; off: port 1 up to amps_off).
proc dr::rfsw::decks_power {ctx} {
    set F [dict get $ctx F]
    set vctl [dict get $ctx d vctl]
    set r {}
    foreach {st amps node k} [list on [dict get $F amps] a2 2 off [dict get $F amps_off] a1 1] {
        set base [dict create AMPS $amps NSKIP [dict get $F nskip] NWIN [dict get $F nwin] \
            STATE $st NODE $node K $k]
        foreach c [corners [dict get $ctx form]] {
            set v [format %.4f [expr {$vctl * [dict get $c vrel]}]]
            set x [dict merge $base [expr {$st eq "on" ? [dict create VC $v VCB 0] : [dict create VC 0 VCB $v]}]]
            lappend r [deck $ctx [dict get $ctx kind] power_$st [dict get $ctx kind]_tb_power.spice $c $x]
        }
    }
    return $r
}

# sweep: rows {f il s11 iso} of the data file a sparam deck wrote.
proc dr::rfsw::sweep {path} {
    set rows {}
    foreach l [lrange [split [string trim [dr::io::slurp $path]] \n] 1 end] {
        foreach x $l {dr::ngspice::num $x}
        lappend rows [lrange $l 0 3]
    }
    if {[llength $rows] < 2} {error "[file tail $path]: no data"}
    return $rows
}

# parse_sparam: il/iso at 2.4 and 6 GHz, worst |S11| on over the band.
proc dr::rfsw::parse_sparam {ctx decks} {
    set d [dict create]
    foreach e $decks {
        lassign $e - deck c
        dr::ngspice::res_lines $deck
        set n [dr::bench::corner_name $c]
        set rows [sweep [file join [dict get $ctx out] sparam_$n.dat]]
        dict set d corners $n $c
        dict set d sweep $n $rows
        dict set d il24 $n [dr::atten::at_freq $rows [dr::cond::get f0_hz] 1]
        dict set d il6 $n [dr::atten::at_freq $rows 6e9 1]
        dict set d iso24 $n [dr::atten::at_freq $rows [dr::cond::get f0_hz] 3]
        dict set d iso6 $n [dr::atten::at_freq $rows 6e9 3]
        dict set d s11 $n [tcl::mathfunc::max {*}[lmap r $rows {lindex $r 2}]]
        set ils [lmap r $rows {lindex $r 1}]
        dict set d flat $n [expr {[tcl::mathfunc::max {*}$ils] - [tcl::mathfunc::min {*}$ils]}]
    }
    return $d
}

# compression_dbm: the available input power [dBm] (A^2 / 8 Z0) at which
# the gain curve CURVE ({A dB} pairs, A ascending) falls COMP dB below its
# first (small-signal) point, interpolated in dB; {value reached}: reached 0
# when the curve stays within COMP dB (value = the largest A tested).
proc dr::rfsw::compression_dbm {curve z0 comp} {
    set g0 [lindex $curve 0 1]
    set prev {}
    foreach p $curve {
        lassign $p a g
        if {$g0 - $g >= $comp} {
            if {$prev eq {}} {return [list [dbm $a $z0] 1]}
            lassign $prev a0 gp
            set p0 [dbm $a0 $z0]; set p1 [dbm $a $z0]
            return [list [expr {$p0 + ($p1 - $p0) * (($g0 - $comp) - $gp) / ($g - $gp)}] 1]
        }
        set prev $p
    }
    return [list [dbm [lindex $curve end 0] $z0] 0]
}

# dbm: available power [dBm] of a source of open-voltage amplitude A [V] behind Z0.
proc dr::rfsw::dbm {a z0} {
    return [expr {10.0 * log10($a * $a / (8.0 * $z0) / 1e-3)}]
}

# parse_power: input P1dB on and the largest input off (1 dB compression
# of port 1) per corner; a curve that never compressed gives the largest
# tested power, named in the note.
proc dr::rfsw::parse_power {ctx decks} {
    set z0 [dict get $ctx d z0]
    set comp [dict get $::dr::rfsw::cond comp_db]
    set d [dict create]
    array set pts {}; array set ended {}
    foreach e $decks {
        lassign $e - deck c
        set n [dr::bench::corner_name $c]
        dict set d corners $n $c
        foreach l [dr::ngspice::res_lines $deck] {
            lassign $l st a g
            # a run the simulator could not finish ends the curve
            if {![string is double -strict $g]} {set ended($st,$n) $a; continue}
            if {![info exists ended($st,$n)]} {lappend pts($st,$n) [list $a $g]}
        }
    }
    foreach {fig st} {p1db on poff off} {
        dict for {n c} [dict get $d corners] {
            if {![info exists pts($st,$n)]} {error "$st state at $n: no curve"}
            set curve [lsort -real -index 0 $pts($st,$n)]
            if {[llength $curve] < 2} {error "$st state at $n: fewer than two points"}
            lassign [compression_dbm $curve $z0 $comp] v reached
            dict set d $fig $n $v
            dict set d ${fig}_reached $n $reached
            dict set d ${fig}_curve $n $curve
        }
    }
    return $d
}

# parse_switching: switching time (the slower edge) and the control current.
proc dr::rfsw::parse_switching {ctx decks} {
    set d [dict create]
    foreach e $decks {
        lassign $e - deck c
        set n [dr::bench::corner_name $c]
        set r [dr::ngspice::results $deck]
        foreach k {ton toff ictl ictlb} {
            if {![dict exists $r $k]} {error "[file tail $deck]: no $k"}
        }
        dict set d corners $n $c
        dict set d ton $n [dict get $r ton]
        dict set d toff $n [dict get $r toff]
        dict set d tsw $n [expr {max([dict get $r ton], [dict get $r toff])}]
        dict set d ictl $n [expr {max([dict get $r ictl], [dict get $r ictlb])}]
    }
    return $d
}
