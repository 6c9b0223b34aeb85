# lna.tcl -- the LNA under test of the tap benches (benches/tap_lna.spice, a
# bench fixture): its conditions and the deck fields of the loading, gain
# and compression benches that put the taps on it.

namespace eval dr::tap {
    # ibias_a: reference current of the LNA's bias mirror (about 4.7 mA in
    # M1 at typical); gain_pav_dbm: available input power of the gain bench,
    # 10 dB below the LNA's input P1dB (about -15 dBm) so that the LNA is
    # linear (gain within 0.05 dB of small signal) while the input tap still
    # reads about 1.5 mV; gain_nominal_db: the LNA's typical S21, used only to
    # place the transfer-curve points around the output tap's amplitude;
    # p1_pav_dbm, p1_tran_s, p1_nper: the LNA's own P1dB sweep (no taps):
    # available powers, transient length (the bias network settles in about
    # 50 ns) and the Fourier window in RF periods; heavy_*: the second,
    # heavier voltmeter load of the reading table and its transient length
    # (the 1 pF load settles slower).
    variable lna {
        ibias_a         0.4e-3
        gain_pav_dbm    -25
        gain_nominal_db 15
        p1_pav_dbm      {-30 -22 -19 -17 -15 -13 -11 -9}
        p1_tran_s       50e-9
        p1_nper         24
        heavy_r_ohm     1e6
        heavy_c_f       1e-12
        heavy_tstop_s   2e-6
    }
}

# vsrc_of: open-circuit peak [V] of the 50 ohm source whose available
# power is P [dBm]: Pav = Vs^2 / (8 R).
proc dr::tap::vsrc_of {p} {
    set r [dr::cond::get source_ohm]
    return [format %.6g [expr {sqrt(8.0 * $r * 1e-3 * pow(10.0, $p / 10.0))}]]
}

# pav_of: available power [dBm] of the source of open-circuit peak VS [V].
proc dr::tap::pav_of {vs} {
    return [expr {10.0 * log10($vs * $vs / (8.0 * [dr::cond::get source_ohm]) / 1e-3)}]
}

# lna_map: the @KEY@ fields of an LNA deck at corner C: the fixture, its
# bias, the temperature; TAPS, the taps on the LNA's in (out o1) and out
# (out o2): two tap cells, or what the context's `taps` says (the pair);
# TAPIN, TAPOUT: one tap (the context's cell) on inc (out o4), on outd (out o5).
proc dr::tap::lna_map {ctx c} {
    # the cell as a single tap (a replica's twin stays inside the wrapper);
    # body nodes and their sources: body_map, from the @BODYPIN@ of each line
    set ctx [single_context $ctx]
    set b @BODYPIN@
    set cell [dict get $ctx cell]
    set taps [expr {[dict exists $ctx taps] ? [dict get $ctx taps] : "X1 in o1 0 $b $cell\nX2 out o2 0 $b $cell"}]
    return [dict create LNA [file join [dr::kind::dir tap] benches tap_lna.spice] \
        IBIAS [dict get $::dr::tap::lna ibias_a] TEMP [dict get $c temp] TAPS $taps \
        TAPIN "X4 inc o4 0 $b $cell" TAPOUT "X5 outd o5 0 $b $cell"]
}

# lna_windows: TSTOP and the averaging windows of the LNA decks (form knob
# lna_tstop; the transfer-curve decks of the same bench use the same).
proc dr::tap::lna_windows {ctx} {
    set t [dict get $ctx F lna_tstop]
    return [dict merge [dict create TSTOP $t] [dr::bench::windows $t [dr::cond::get f0_hz] [dict get $ctx F nwin]]]
}

# picked: the corners of BENCH in the context's form, cut by the form knob
# KEY: typical (the typical corner only), sweep (every MOS corner at 27 C
# and the typical process at every temperature, nominal supply and MIM: a
# corner sweep at the cost of a few) or all.
proc dr::tap::picked {ctx bench key} {
    set l [corners [dict get $ctx form] $bench [dict get $ctx d]]
    switch [dict get $ctx F $key] {
        typical {return [list [lindex $l 0]]}
        all     {return $l}
        sweep {
            return [lmap c $l {expr {[dict get $c cap] eq "cap_typ" && [dict get $c vrel] == 1.0
                && ([dict get $c temp] == 27 || [dict get $c mos] eq "mos_tt") ? $c : [continue]}}]
        }
    }
    error "corner choice '[dict get $ctx F $key]' of $key unknown, allowed typical|sweep|all"
}

# gain_source: VSRC and PAV of the gain bench's source.
proc dr::tap::gain_source {} {
    set p [dict get $::dr::tap::lna gain_pav_dbm]
    return [dict create VSRC [vsrc_of $p] PAV $p]
}

# gain_curve_amps: transfer-curve amplitudes [V] around the input tap's
# amplitude (half the open-circuit source: matched input) and the output
# tap's (times the LNA's nominal gain), each times the form's curve_rel.
proc dr::tap::gain_curve_amps {ctx} {
    set ain [expr {[dict get [gain_source] VSRC] / 2.0}]
    set aout [expr {$ain * pow(10.0, [dict get $::dr::tap::lna gain_nominal_db] / 20.0)}]
    set l {}
    foreach a [list $ain $aout] {
        foreach k [dict get $ctx F curve_rel] {lappend l [format %.4g [expr {$k * $a}]]}
    }
    return [lsort -real -unique $l]
}

# lna_p1_extra: the fields of the LNA's own P1dB sweep at corner C.
proc dr::tap::lna_p1_extra {ctx c} {
    set L $::dr::tap::lna
    set t [dict get $L p1_tran_s]
    set fa [expr {$t - [dict get $L p1_nper] / [dr::cond::get f0_hz]}]
    return [dict merge [lna_map $ctx $c] [dict create TSTOP $t FA $fa FB $t NPER [dict get $L p1_nper] \
        VSRC [lmap p [dict get $L p1_pav_dbm] {vsrc_of $p}]]]
}
