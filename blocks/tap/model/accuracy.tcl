# accuracy.tcl -- the tap's model against the transistor-level cell: the
# sampled points and their bench (model.tcl runs them for `ref` on the cell
# and for `check` on the modelcard).
# Bench: ideal sine source with 50 ohm, pad load 10 Mohm || 100 fF (spec cond),
# body at the variant's bias, corner mos_tt / cap_typ, 1 us transient at a
# maximum step of 1/10.37 of the RF period, as the benches (40 ps at 2.4 GHz;
# against 10 ps the output change of tap4_fwd moved at most 0.015 dB, at
# 0.3 V and 6 GHz, in a third of the time); the output is the mean of
# v(out) over 0.9..1 us (at zero RF the operating point).  The detector
# output is its change against the zero-RF run at the same temperature.

namespace eval dr::acc {
    # sampled points per body mode: name temp(C) f(Hz) amplitude(V peak);
    # amplitude 0 = reference.  Forward: the small-signal tap, 0.05..1 V.
    # Tied: the large-signal tap (the tied body): 0.3..1 V, with
    # the same frequency (1, 6 GHz) and temperature (-40, 85 C) points.
    # Calibration targets (fit.tcl cal_set): 0.3 and 0.5 V at -40 and
    # 85 C, 1 V at 27 C, and 0.2 V (forward) or 0.5 V (tied) at 27 C, with
    # the zero-RF pedestals at 27 and 85 C (forward); every other point is
    # held out, among them 0.3 V at 0 and 55 C, between the calibrated
    # temperatures.
    variable points_mode [dict create forward {
        z27   27 2.4e9 0
        a27_005 27 2.4e9 0.05
        a27_01  27 2.4e9 0.1
        a27_02  27 2.4e9 0.2
        a27_03  27 2.4e9 0.3
        a27_1   27 2.4e9 1.0
        f1_03   27 1e9   0.3
        f6_03   27 6e9   0.3
        zm40  -40 2.4e9 0
        am40_03 -40 2.4e9 0.3
        am40_05 -40 2.4e9 0.5
        z85    85 2.4e9 0
        a85_03  85 2.4e9 0.3
        a85_05  85 2.4e9 0.5
        z0      0 2.4e9 0
        a0_03    0 2.4e9 0.3
        z55    55 2.4e9 0
        a55_03  55 2.4e9 0.3
    } tied {
        z27   27 2.4e9 0
        a27_03  27 2.4e9 0.3
        a27_05  27 2.4e9 0.5
        a27_1   27 2.4e9 1.0
        f1_03   27 1e9   0.3
        f6_03   27 6e9   0.3
        zm40  -40 2.4e9 0
        am40_03 -40 2.4e9 0.3
        am40_05 -40 2.4e9 0.5
        am40_1  -40 2.4e9 1.0
        z85    85 2.4e9 0
        a85_03  85 2.4e9 0.3
        a85_05  85 2.4e9 0.5
        a85_1   85 2.4e9 1.0
        z0      0 2.4e9 0
        a0_03    0 2.4e9 0.3
        z55    55 2.4e9 0
        a55_03  55 2.4e9 0.3
    }]
    variable points {}         ;# set by use_mode from the variant
    variable tstop 1e-6        ;# s
    variable steps_per_period 10.37   ;# maximum step = RF period / this
    variable window {0.9e-6 1e-6}
}

# use_mode: selects the point set of the body mode of variant D.
proc dr::acc::use_mode {d} {
    variable points; variable points_mode
    set points [dict get $points_mode [expr {[dr::tap::isolated $d] ? "forward" : "tied"}]]
}

# ---------------------------------------------------------------------------
# deck: one bench; DUT is the subcircuit name, PRE extra control lines.
# Every tap of the cell (two for a pair) has its own 50 ohm source resistor
# and pad load; the results are vout (first tap) and vout_b (second tap).
proc dr::acc::deck {d dut inc temp f amp pre} {
    variable tstop; variable steps_per_period; variable window
    set tstep [format %.4g [expr {1.0 / ($f * $steps_per_period)}]]
    set t "* accuracy bench $dut T=$temp f=$f A=$amp\n[dr::msim::libs]"
    append t ".include $inc\n.temp $temp\n.option [dict get [dr::tap::conds] tran_option]\n"
    append t "Vrf src 0 dc 0 sin(0 $amp $f)\n"
    append t [dr::msim::xline $d dut $dut]
    foreach p [dr::msim::power_pins $d] {append t "[dr::tap::body_source $d [dr::msim::bias_node $d $p] 1.0 $p]\n"}
    set meas ""
    foreach tp [dr::msim::taps $d] sfx [suffixes $d] {
        lassign $tp rf out
        if {$rf ne "gnd"} {append t "Rs_$rf src $rf [dict get [dr::tap::conds] source_ohm]\n"}
        append t "Rl_$out $out 0 [dict get [dr::tap::conds] pad_r_ohm]\nCl_$out $out 0 [dict get [dr::tap::conds] pad_c_f]\n"
        if {$amp == 0} {
            append meas "let vout$sfx = v($out)\n"
        } else {
            append meas "meas tran vout$sfx avg v($out) from=[lindex $window 0] to=[lindex $window 1]\n"
        }
        append meas "echo RESULT vout$sfx \$&vout$sfx\n"
    }
    # zero RF: every source is constant, so the transient stays at its
    # initial operating point; the operating point alone gives the level
    set an [expr {$amp == 0 ? "op" : "tran $tstep $tstop 0 $tstep"}]
    append t ".control\n$pre"
    append t "$an\n$meas.endc\n.end\n"
    return $t
}

# suffixes: result-name suffixes of the taps of D, in chain order ("" for
# the first, then _b, _c, _d).
proc dr::acc::suffixes {d} {
    return [lrange {"" _b _c _d} 0 [expr {[llength [dr::msim::taps $d]] - 1}]]
}

# rf_suffixes: the suffixes of the taps of D that see the RF (a replica,
# rf on gnd, has no output change to compare, only its pedestal).
proc dr::acc::rf_suffixes {d} {
    return [lmap tp [dr::msim::taps $d] sfx [suffixes $d] {expr {[lindex $tp 0] eq "gnd" ? [continue] : $sfx}}]
}

# run_points: runs every point (or those in ONLY) with DUT; returns dict
# name -> vout (V), and name_b -> vout of the second tap of a pair.
proc dr::acc::run_points {d dut inc dir pre {only {}}} {
    variable points
    dr::msim::prepare $dir
    set decks {}
    set sel {}
    foreach {name temp f amp} $points {
        if {[llength $only] && $name ni $only} continue
        lappend sel $name $temp $f $amp
        set p [file join $dir $name.cir]
        dr::msim::write $p [deck $d $dut $inc $temp $f $amp $pre]
        lappend decks $p
    }
    set res [dr::msim::run_many $decks]
    set out [dict create]
    foreach {name temp f amp} $sel {
        set r [dict get $res [file join $dir $name.cir]]
        foreach sfx [suffixes $d] {dict set out $name$sfx [dict get $r vout$sfx]}
    }
    return $out
}

# ref_of: the zero-RF point at the same temperature.
proc dr::acc::ref_of {temp} {
    variable points
    foreach {name t f a} $points {if {$t == $temp && $a == 0} {return $name}}
    error "accuracy: no zero-RF point at $temp C"
}

