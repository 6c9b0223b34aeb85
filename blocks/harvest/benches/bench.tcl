# bench.tcl -- the harvester's benches for lib/bench.tcl: one bench, `load`,
# the load line of the cell from RF power-up (template harvest_tb_load.spice):
# per corner and load case an amplitude sweep; parse_load turns it into the
# figures of the stated point (blocks/harvest/spec.tcl) by interpolation in
# absorbed power.  .dat layout (SI units): figure -> corner -> value,
# sweep -> corner -> case -> points, corners -> corner dict.

namespace eval dr::harvest {
    variable benches {load}
    # ppp: time steps per RF period (not an integer, as in the tap benches);
    # tstop: transient length [s]; nwin: averaging window in RF periods;
    # mc: Monte Carlo count (lib/cond.tcl; full form only)
    variable forms {
        short {ppp 20.37 tstop 0.5e-6 nwin 48 mc 0}
        full  {ppp 20.37 tstop 1.0e-6 nwin 96 mc mc_full}
    }
}

# corners: the corner list of FORM.  Short form: typical and the two stacked
# extremes (ss/wcs/-40 C, ff/bcs/85 C), as the tap's short form.  Full form:
# every MOS corner at -40/27/85 C, the MIM corners at tt/27 C, and the
# short form's stacked extremes (the full form is a superset).
proc dr::harvest::corners {form} {
    set typ $::dr::bench::typical
    if {$form eq "short"} {
        return [list $typ [dr::bench::corner mos_ss cap_wcs res_typ 1.0 -40] [dr::bench::corner mos_ff cap_bcs res_typ 1.0 85]]
    }
    set l [list $typ]
    foreach m [dr::cond::get mos_corners] {
        foreach t [dr::cond::get temps_c] {
            if {$m ne "mos_tt" || $t != 27} {lappend l [dr::bench::corner $m cap_typ res_typ 1.0 $t]}
        }
    }
    foreach c [dr::cond::get cap_corners] {
        if {$c ne "cap_typ"} {lappend l [dr::bench::corner mos_tt $c res_typ 1.0 27]}
    }
    return [dr::bench::with_corners $l [corners short]]
}

# cases: the load cases {name rload freq} at corner C: the stated load at
# both frequencies at typical; the stated load and no load at every corner;
# the heavier user's load at typical.
proc dr::harvest::cases {c} {
    set k [conds]
    set l [list [list stated [dict get $k load_ohm] [dr::cond::get f0_hz]] \
                [list open [dict get $k open_ohm] [dr::cond::get f0_hz]]]
    if {[dr::bench::is_typical [dr::bench::corner_name $c]]} {
        lappend l [list heavy [dict get $k heavy_ohm] [dr::cond::get f0_hz]]
        lappend l [list f915 [dict get $k load_ohm] [dict get $k f_low_hz]]
    }
    return $l
}

# amps: the amplitude sweep [V peak at the source] of an N-stage cell for
# case NAME at corner C: the whole grid for the stated load (the stated
# power and the 1-V point lie inside it) and for no load at typical (the
# datasheet's Voc curve), its middle two for the other cases, which are read
# at the stated drive (interpolated there).
proc dr::harvest::amps {d name c} {
    set g [dict get [conds] amp_grid [dict get $d stages]]
    set whole [expr {$name eq "stated" || ($name eq "open" && [dr::bench::is_typical [dr::bench::corner_name $c]])}]
    return [expr {$whole ? $g : [lrange $g 1 2]}]
}

# deck: the deck of case CASE at corner C (MM: mismatch sections, SEED).
proc dr::harvest::deck {ctx c case {mm 0} {seed ""}} {
    lassign $case name rl f
    set F [dict get $ctx F]
    set tstop [dict get $F tstop]
    set map [dict merge [dr::bench::windows $tstop $f [dict get $F nwin]] [dict create \
        HEADER [dr::bench::header $c [dict get $ctx net] $mm] CELL [dict get $ctx cell] \
        BODYPIN [expr {[dict get $ctx d body] eq "forward" ? "vb" : ""}] \
        VBODY [expr {[dict get $ctx d body] eq "forward" ? [dict get $ctx d vbody] : 0}] \
        FREQ $f RSRC [dr::cond::get source_ohm] RLOAD $rl PPP [dict get $F ppp] TSTOP $tstop \
        CFILT [expr {[dict get [conds] tau_filt_s] / 1e3}] TAUF [dict get [conds] tau_filt_s] \
        AMPS [amps [dict get $ctx d] $name $c]]]
    if {$seed ne ""} {dict append map HEADER "\n.option seed=$seed"}
    set text [dr::bench::fill [dr::bench::template harvest harvest_tb_load.spice] $map]
    set tag [expr {$seed eq "" ? "" : "_mc$seed"}]
    set p [dr::bench::write_deck [dict get $ctx out] load_${name}_[dr::bench::corner_name $c]$tag $text]
    return [list $p $c $name $seed]
}

# case_wanted: 1 when the run of CTX reads load case NAME: the stated load
# gives every row but three (the open-circuit voltage, the heavy load's and
# 915 MHz output), which a run of named rows (dr::bench::wanted) may leave out.
proc dr::harvest::case_wanted {ctx name} {
    set rows [dict create open voc heavy vout_heavy f915 vout_915]
    if {![dict exists $rows $name]} {return 1}
    return [dr::bench::wanted $ctx [dict get $rows $name]]
}

# decks_load: every case at every corner of the form; the full form adds
# fixed-seed Monte Carlo states of the stated case at typical.
proc dr::harvest::decks_load {ctx} {
    set r {}
    foreach c [corners [dict get $ctx form]] {
        foreach case [cases $c] {
            if {[case_wanted $ctx [lindex $case 0]]} {lappend r [deck $ctx $c $case]}
        }
    }
    set nmc [dict get $ctx F mc]
    if {$nmc ne "0"} {
        set stated [lindex [cases $::dr::bench::typical] 0]
        for {set i 1} {$i <= [dr::cond::get $nmc]} {incr i} {
            lappend r [deck $ctx $::dr::bench::typical $stated 1 [expr {[dr::cond::get mc_seed] + $i}]]
        }
    }
    return [lmap e $r {list [lindex $e 0] [lrange $e 1 end]}]
}

source [file join [dr::kind::dir harvest] benches parse.tcl]
