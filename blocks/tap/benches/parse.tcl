# parse.tcl -- the tap benches' parsers: what each deck prints (RES lines)
# into the .dat dict of its bench.  Each gets the bench context and the list
# {bench deck corner ...} of its decks.

namespace eval dr::tap {}

# window_level: the settled level of the three window averages W1 W2 W3.
proc dr::tap::window_level {w1 w2 w3} {
    return [lindex [dr::bench::settled $w1 $w2 $w3] 0]
}

# curve_of: {pedestal curve rfpk ok} of an amplitude deck: curve = {amp
# change} pairs, rfpk = {amp rf-node peak}, ok = 0 when a point had not
# settled.  RFAXIS 1 puts the rf-node amplitude on the abscissa.
proc dr::tap::curve_of {deck {rfaxis 0}} {
    set ped ""; set curve {}; set rfpk {}; set ok 1
    foreach r [dr::ngspice::res_lines $deck] {
        switch [lindex $r 0] {
            ped {set ped [dr::ngspice::num [lindex $r 1]]}
            vb  {}
            amp {
                lassign $r - a pp w1 w2 w3
                lassign [dr::bench::settled $w1 $w2 $w3] v k
                if {!$k} {set ok 0}
                set pk [expr {[dr::ngspice::num $pp] / 2.0}]
                lappend curve [list [expr {$rfaxis ? $pk : $a}] [expr {$v - $ped}]]
                lappend rfpk [list $a $pk]
            }
        }
    }
    return [list $ped $curve $rfpk $ok]
}

# at_amp: the change at amplitude A on CURVE ("" when A was not swept).
proc dr::tap::at_amp {curve a} {
    return [lindex [lsearch -inline -real -index 0 $curve $a] 1]
}

# monotonic: 1 when the change rises strictly over the mono sweep.
proc dr::tap::monotonic {curve} {
    lassign [dict get $::dr::tap::cond mono_sweep] lo hi
    set prev -1e9
    foreach p [lsort -real -index 0 $curve] {
        lassign $p a v
        if {$a < $lo - 1e-12 || $a > $hi + 1e-12} continue
        if {$v <= $prev} {return 0}
        set prev $v
    }
    return 1
}

# parse_amplitude: per corner the curve, pedestal and the rows' figures;
# the heavy-load deck gives its own curve and the output resistance.
proc dr::tap::parse_amplitude {ctx decks} {
    set d [dict create]
    foreach e $decks {
        lassign $e - deck c
        set n [dr::bench::corner_name $c]
        lassign [curve_of $deck] ped curve rfpk ok
        if {[string match "*/amplitude_heavy_*" $deck]} {
            dict set d heavy [dict create corner $n ped $ped curve $curve ok $ok \
                r_ohm [dict get $::dr::tap::lna heavy_r_ohm] c_f [dict get $::dr::tap::lna heavy_c_f]]
            continue
        }
        dict set d corners $n $c
        dict set d ped $n $ped
        dict set d curve $n $curve
        dict set d rfpk $n $rfpk
        dict set d extrapolation_ok $n $ok
        dict set d vout50 $n [at_amp $curve [dict get $::dr::tap::cond amp_ref_v]]
        dict set d vout_large $n [at_amp $curve [dict get $::dr::tap::cond amp_large_v]]
        dict set d mono $n [monotonic $curve]
        set vb [lsearch -inline -index 0 [dr::ngspice::res_lines $deck] vb]
        if {$vb ne ""} {dict set d vbody $n [dr::ngspice::num [lindex $vb 1]]}
    }
    return $d
}

# rout_of: {amp ohm} of the tap's output resistance at every amplitude of
# the heavy-load curve HEAVY (dict) that CURVE (load R1) also has, from the
# two loads as a Thevenin source: Ro = (V1 - V2) / (V2 / R2 - V1 / R1).
proc dr::tap::rout_of {curve heavy} {
    set r1 [dict get $::dr::tap::cond pad_r_ohm]
    set r2 [dict get $heavy r_ohm]
    set l {}
    foreach p [dict get $heavy curve] {
        lassign $p a v2
        set v1 [at_amp $curve $a]
        if {$v1 eq "" || $v1 <= 0 || $v2 <= 0 || $v2 / $r2 <= $v1 / $r1} continue
        lappend l [list $a [expr {($v1 - $v2) / ($v2 / $r2 - $v1 / $r1)}]]
    }
    return $l
}

# flat_db: {rel span}: dB of every point against the f0 point, and the
# span max - min of those dB values inside the flatness band (the f0 point
# is 0 dB): +0.9 and -0.9 dB give 1.8 dB.  99 dB marks a point without a
# positive output change in the band.
proc dr::tap::flat_db {pts} {
    set ref [lindex [lsearch -inline -real -index 0 $pts [dr::cond::get f0_hz]] 1]
    if {$ref eq "" || $ref <= 0} {return [list {} 99.0]}
    lassign [dict get $::dr::tap::cond flat_band_hz] flo fhi
    set rel {}; set hi 0.0; set lo 0.0
    foreach p $pts {
        lassign $p f v
        set db [expr {$v > 0 ? [dr::bench::db20 [expr {$v / $ref}]] : -999.0}]
        lappend rel [list $f $db]
        if {$f < $flo || $f > $fhi} continue
        if {$v <= 0} {return [list $rel 99.0]}
        set hi [expr {max($hi, $db)}]; set lo [expr {min($lo, $db)}]
    }
    return [list $rel [expr {min($hi - $lo, 99.0)}]]
}

proc dr::tap::parse_flatness {ctx decks} {
    set d [dict create]
    foreach e $decks {
        lassign $e - deck c
        set n [dr::bench::corner_name $c]
        set ped ""; set pts {}
        foreach r [dr::ngspice::res_lines $deck] {
            switch [lindex $r 0] {
                ped  {set ped [dr::ngspice::num [lindex $r 1]]}
                freq {lappend pts [list [lindex $r 1] [expr {[window_level {*}[lrange $r 2 4]] - $ped}]]}
            }
        }
        lassign [flat_db $pts] rel worst
        dict set d corners $n $c
        dict set d ped $n $ped
        dict set d change $n $pts
        dict set d rel_db $n $rel
        dict set d flat $n $worst
    }
    return $d
}

# period_averages: {t mean} of the waveform file WAVE (t v rows of a
# piecewise-linear trace) averaged over whole RF periods of F0 [Hz]: the
# trace is integrated exactly between the period boundaries k/F0 (a window
# of whole samples leaves a ripple when the step is not a divisor of the
# period, as with 10.37 steps a period); t is the end of each period.
proc dr::tap::period_averages {wave f0} {
    set per [expr {1.0 / $f0}]
    set avgs {}; set acc 0.0; set edge $per
    set prev ""
    foreach row [split [string trim [dr::io::slurp $wave]] \n] {
        lassign $row t v
        if {$prev eq ""} {set prev [list $t $v]; set edge [expr {$t + $per}]; continue}
        lassign $prev t0 v0
        while {$t >= $edge} {
            set ve [expr {$v0 + ($v - $v0) * ($edge - $t0) / ($t - $t0)}]
            set acc [expr {$acc + 0.5 * ($v0 + $ve) * ($edge - $t0)}]
            lappend avgs [list $edge [expr {$acc / $per}]]
            set acc 0.0; set t0 $edge; set v0 $ve
            set edge [expr {$edge + $per}]
        }
        set acc [expr {$acc + 0.5 * ($v0 + $v) * ($t - $t0)}]
        set prev [list $t $v]
    }
    return $avgs
}

# settle_time: the last time the period average is on the pedestal's side
# of 90 % of the change; {t reached}.
proc dr::tap::settle_time {avgs ped vinf} {
    set target [expr {$ped + 0.9 * ($vinf - $ped)}]
    set tlast 0.0
    foreach a $avgs {
        lassign $a t m
        if {($vinf > $ped && $m < $target) || ($vinf < $ped && $m > $target)} {set tlast $t}
    }
    set tend [lindex $avgs end 0]
    return [list $tlast [expr {$tlast < 0.9 * $tend}]]
}

proc dr::tap::parse_settling {ctx decks} {
    set d [dict create]
    foreach e $decks {
        lassign $e - deck c
        set n [dr::bench::corner_name $c]
        set ped ""; set wave ""
        foreach r [dr::ngspice::res_lines $deck] {
            switch [lindex $r 0] {
                ped  {set ped [dr::ngspice::num [lindex $r 1]]}
                win  {set vinf [window_level {*}[lrange $r 1 3]]}
                wave {set wave [file join [dict get $ctx out] [lindex $r 1]]}
            }
        }
        set avgs [period_averages $wave [dr::cond::get f0_hz]]
        file delete $wave
        lassign [settle_time $avgs $ped $vinf] t reached
        dict set d corners $n $c
        dict set d ped $n $ped
        dict set d settled $n [expr {$vinf - $ped}]
        dict set d settle $n $t
        dict set d reached $n $reached
        # a coarse trace for the plots: every 50th period average
        set trace {}
        for {set i 0} {$i < [llength $avgs]} {incr i 50} {lappend trace [lindex $avgs $i]}
        dict set d trace $n $trace
    }
    return $d
}

# parse_loading: per corner the LNA's S21, S11 and NF with both taps on
# and without, S21 with one tap on either port; loading = the larger |S21
# change| of one tap, loading_both = that of both; the tap's Cin, and the
# LNA's own input P1dB where the lna deck ran.
proc dr::tap::parse_loading {ctx decks} {
    set d [dict create]
    foreach e $decks {
        lassign $e - deck c
        set n [dr::bench::corner_name $c]
        if {[string match "*/lna_*" $deck]} {
            lassign [lna_p1 $deck] p1 pts
            dict set d lna_p1db $n $p1
            dict set d lna_p1_curve $n $pts
            continue
        }
        set v [dr::ngspice::results $deck]
        dict set d corners $n $c
        foreach k {ped cin gin s21_with s21_without s21_in_only s21_out_only s11_with s11_without nf_with nf_without} {
            dict set d $k $n [dict get $v $k]
        }
        set s0 [dict get $v s21_without]
        dict set d loading_both $n [expr {abs([dict get $v s21_with] - $s0)}]
        dict set d loading $n [expr {max(abs([dict get $v s21_in_only] - $s0), abs([dict get $v s21_out_only] - $s0))}]
    }
    return $d
}

# lna_p1: {p1db pts} of an lna deck: the available input power [dBm] where
# the gain 2 A_out / Vs falls 1 dB below the lowest-power point's, and the
# {pav gain} points.
proc dr::tap::lna_p1 {deck} {
    set pts {}
    foreach r [dr::ngspice::res_lines $deck] {
        if {[lindex $r 0] ne "pt"} continue
        lassign $r - vs fo
        lappend pts [list [pav_of $vs] [dr::bench::db20 [expr {2.0 * $fo / $vs}]]]
    }
    return [list [p1db_of $pts] $pts]
}

# p1db_of: the abscissa where the ordinate of PTS {x gain} first falls 1 dB
# below that of the lowest x, linear between points; past the last point
# the last two points are extended by at most 2 dB of abscissa (a short
# sweep that ends just before the 1 dB point); "none" beyond that.
proc dr::tap::p1db_of {pts} {
    set pts [lsort -real -index 0 $pts]
    if {[llength $pts] < 2} {return none}
    set g0 [lindex $pts 0 1]
    set prev ""
    foreach p $pts {
        lassign $p x g
        if {$g <= $g0 - 1.0 && $prev ne ""} {
            lassign $prev x0 y0
            return [expr {$x0 + ($x - $x0) * ($g0 - 1.0 - $y0) / ($g - $y0)}]
        }
        set prev $p
    }
    lassign [lindex $pts end-1] x0 y0
    lassign [lindex $pts end] x1 y1
    if {$y1 >= $y0} {return none}
    set x [expr {$x1 + ($x1 - $x0) * ($g0 - 1.0 - $y1) / ($y1 - $y0)}]
    return [expr {$x <= $x1 + 2.0 ? $x : "none"}]
}

proc dr::tap::parse_mc {ctx decks} {
    lassign [lindex $decks 0] - deck c
    set n [dr::bench::corner_name $c]
    set offs {}; set peds {}; set chg {}
    foreach r [dr::ngspice::res_lines $deck] {
        if {[lindex $r 0] ne "mc"} continue
        lassign $r - i pa pb a1 a2 a3 b1 b2 b3
        set ca [expr {[window_level $a1 $a2 $a3] - $pa}]
        set cb [expr {[window_level $b1 $b2 $b3] - $pb}]
        lappend offs [expr {$ca - $cb}]
        lappend peds [expr {$pa - $pb}]
        lappend chg [expr {($ca + $cb) / 2.0}]
    }
    if {[llength $offs] < 2} {error "mc: under 2 states finished"}
    # distinct states prove the seed changes the mismatch draw
    if {[llength [lsort -unique $peds]] < 2 && [llength [lsort -unique $offs]] < 2} {
        error "mc: every state identical (mismatch libraries not active?)"
    }
    return [dict create corners [dict create $n $c] offset_v [dict create $n $offs] \
        ped_offset_v [dict create $n $peds] change_v [dict create $n $chg] \
        sigma_v [dict create $n [dr::bench::stdev $offs]] ped_sigma_v [dict create $n [dr::bench::stdev $peds]] \
        mean_change_v [dict create $n [dr::bench::mean $chg]]]
}

# invert: amplitude that gives detector change DV on CURVE {amp dv ...}
# (piecewise linear in log-log; extrapolates the end segments); -1 where
# the curve is not positive and rising, 0 for no change.
proc dr::tap::invert {curve dv} {
    set pts [lsort -real -index 1 $curve]
    if {[llength $pts] < 2} {error "transfer curve has under 2 points"}
    if {$dv <= 0} {return 0.0}
    set n [llength $pts]
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lindex $pts $i] a0 v0
        lassign [lindex $pts [expr {$i + 1}]] a1 v1
        if {$dv <= $v1 || $i == $n - 2} break
    }
    if {$v0 <= 0 || $v1 <= 0 || $v1 == $v0} {return -1.0}
    set t [expr {(log($dv) - log($v0)) / (log($v1) - log($v0))}]
    return [expr {exp(log($a0) + $t * (log($a1) - log($a0)))}]
}

# gain_point: the gain figures of one gain deck, through CURVE (the
# detector's transfer curve at the same corner).  The truth is the LNA's
# S21 with both taps on; match is 20 log|1 + S11|, the part of the error
# that is the LNA's input match (the input tap reads the port voltage, the
# incident wave times 1 + S11).
proc dr::tap::gain_point {deck curve} {
    foreach r [dr::ngspice::res_lines $deck] {set g([lindex $r 0]) [lrange $r 1 end]}
    lassign $g(ped) p1 p2
    set c1 [expr {[window_level {*}$g(tap1)] - $p1}]
    set c2 [expr {[window_level {*}$g(tap2)] - $p2}]
    set a1 [invert $curve $c1]; set a2 [invert $curve $c2]
    lassign $g(fund) fin fout
    set true [dr::ngspice::num [lindex $g(s21) 0]]
    # no positive change at a tap: gain not extractable, error shown as 99 dB
    set ext [expr {($a1 > 0 && $a2 > 0) ? [dr::bench::db20 [expr {$a2 / $a1}]] : "none"}]
    return [dict create ped [list $p1 $p2] change [list $c1 $c2] amp_extracted [list $a1 $a2] \
        amp_true [list $fin $fout] gain_ac $true s11 [lindex $g(s11) 0] match [lindex $g(match) 0] \
        gain_large [dr::bench::db20 [expr {$fout / $fin}]] gain_extracted $ext \
        gain_err [expr {$ext eq "none" ? 99.0 : abs($ext - $true)}] curve $curve]
}

# parse_gain: per corner the gain figures read as the user reads them, both
# taps through the one published curve (typical, 27 C); where the corner's
# own curve ran (form knob own_curves), the error through it: gain_err_own,
# which only a user who knew the corner could form.
proc dr::tap::parse_gain {ctx decks} {
    set curves [curves_of $decks gaincurve]
    set d [dict create]
    set typ [dict get $curves [dr::bench::typical_name]]
    foreach e $decks {
        lassign $e - deck c
        if {[string match "*gaincurve_*" $deck]} continue
        set n [dr::bench::corner_name $c]
        dict set d corners $n $c
        dict for {k v} [gain_point $deck $typ] {dict set d $k $n $v}
        if {[dict exists $curves $n]} {
            dict set d gain_err_own $n [dict get [gain_point $deck [dict get $curves $n]] gain_err]
        }
    }
    return $d
}

# curves_of: corner -> transfer curve (rf-node amplitude, change) of the
# decks named NAME_<corner> among DECKS.
proc dr::tap::curves_of {decks name} {
    set curves {}
    foreach e $decks {
        lassign $e - deck c
        if {[string match "*/${name}_*" $deck]} {
            dict set curves [dr::bench::corner_name $c] [lindex [curve_of $deck 1] 1]
        }
    }
    return $curves
}

source [file join [dr::kind::dir tap] benches parse_comp.tcl]
