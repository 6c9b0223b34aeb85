# fit.tcl -- fits the parameters of daisy_tap.va for one tap variant
# from transistor-level ngspice runs (corner mos_tt / cap_typ), at -40, 27, 85 C:
#   channel  DC sweep of a diode-connected sg13_lv_nmos of the variant's W/L/ng,
#            body at the variant's bias, Vd -0.3..Vs+1 V, Vs 0..0.6 V (+0.5 V a
#            further stage): EKV law (vt0, n, theta, gam, gb2, is) by
#            Nelder-Mead on log current; vt0, n, gam per temperature -> kvt,
#            kn, kgam
#   junction body sweep 0.3..0.7 V of a device with d=g=s=0: isj, nj, eg
#   caps     AC at 2.4 GHz: C1 and C2 alone, node a (M1 source + M2 drain),
#            the a -> out coupling, the out node and the last stage's lo (the
#            inner hold node) -> cout, clo, input of the cell (extracted
#            netlist when present): crf = Cin - C1*ca/(C1+ca)
#   calibration  Levenberg-Marquardt trim of a few of these against the
#            transistor transient runs of ref.txt (cal_set)
# Called through lib/model.tcl fit (hooks in model.tcl), which writes
# params.tcl and the card (modelcard + wrapper subcircuit with the cell's pins).

namespace eval dr::fit {
    variable temps {-40 27 85}   ;# C
    variable f_ac 2.4e9          ;# Hz, capacitance read-out frequency
    variable i_min 1e-11         ;# A, channel points below this are leakage
    variable vds_max 1.0         ;# V, largest diode voltage fitted
    variable vds_low 0.3         ;# V, diode voltages fitted with full weight
    variable w_high 0.3          ;# weight of points above vds_low
    variable cv_bias {-0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.6 0.8 1.0}  ;# V, node a bias points of C(v)
    variable vj_range {0.45 0.7} ;# V, junction points used
    # V, DC bias of the hold-node probes (out, inner lo): their junction and
    # gate capacitance falls ~8 % from 0 to 1 V (tap2_tied, scratch run
    # 2026-12-16), so one value at a typical small-signal level
    variable cn_bias 0.2
    # calibration (calibrate): knobs {name fd-step maxstep}, targets {point
    # weight}.  The 27 C points pin the pedestal (isj), its temperature law
    # (eg, 85 C pedestal), the small-signal threshold (vt0) and the large-
    # swing couplings (cc); the -40/85 C points at 0.3 and 0.5 V the channel's
    # threshold, slope and body-effect temperature laws (kvt, kn, kgam) in the
    # least-squares sense.  The 27 C amplitudes other than the targets, 1 and 6 GHz, 0 and
    # 55 C, and for tied 1 V at -40/85 C stay held out.
    variable cal_set [dict create forward {
        knobs   {isj 0.1 1.0  eg 0.01 0.1  vt0 0.01 0.05  cc 0.1 0.5  kvt 1e-4 5e-4  kn 2e-4 1e-3  kgam 5e-5 2e-4}
        targets {z27 4  z85 4  a27_02 4  a27_1 4  am40_03 1  am40_05 1  a85_03 1  a85_05 1}
    } tied {
        knobs   {vt0 0.01 0.05  cc 0.1 0.5  kvt 1e-4 5e-4  kn 2e-4 1e-3  kgam 5e-5 2e-4}
        targets {a27_05 4  a27_1 4  am40_03 1  am40_05 1  a85_03 1  a85_05 1}
    }]
}

# char_vbody: the body voltage [V] of the characterisation sweeps: the bias
# of a voltage-biased body, 0 for a tied one, and for a current-fed body
# (forward_i) the 0.6 V at which its junctions sit near 27 C (0.60-0.65 V
# at 10-45 nA per stage, docs/sizing/tap.md section 5); the calibration runs
# then use the bias current itself (accuracy.tcl), so the body voltage the
# model settles to at each temperature comes from its own junction law.
proc dr::fit::char_vbody {d} {
    switch [dict get $d body] {
        forward   {return [dict get $d vbody]}
        forward_i {return 0.6}
        default   {return 0}
    }
}

# ---------------------------------------------------------------------------
# probe_netlist: copy of the cell netlist NET whose top subcircuit <cell>_probe
# has node a of the last stage (the C1 plate opposite rf whose M2 drives out)
# as an extra pin and, for N > 1, the last stage's lo (the hold node of stage
# N-1: M1's gate and drain) as a further one, so the bench can drive them.
# Returns {path extra-mos-params lo?}: the junction geometry (ad as pd ps) of
# the first sg13_lv_nmos, used by the characterisation devices, and 1 when
# the lo pin is there.
proc dr::fit::probe_netlist {net cell dir stages} {
    set fh [open $net]; set txt [read $fh]; close $fh
    set plates {}; set extra ""; set out ""; set intop 0; set mos {}
    foreach line [split $txt \n] {
        set tok [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $tok 0]] eq ".subckt" && [lindex $tok 1] eq $cell} {set intop 1}
        if {$intop && [lsearch -exact $tok cap_cmim] == 3 && [lindex $tok 1] in {rf rf_a}} {
            lappend plates [lindex $tok 2]
        }
        if {$intop && [lsearch -exact $tok sg13_lv_nmos] == 5} {lappend mos [lrange $tok 1 3]}
        if {$intop && $extra eq "" && [lsearch -exact $tok sg13_lv_nmos] == 5} {
            foreach t $tok {if {[regexp {^(ad|as|pd|ps)=} $t]} {lappend extra $t}}
        }
        if {[string tolower [lindex $tok 0]] eq ".ends"} {set intop 0}
    }
    if {![llength $plates]} {error "fit: no cap_cmim from rf (rf_a) in $net"}
    # node a of the last stage (next to out): C(v) and the a -> out coupling.
    # It is the gate of M2 of the last stage, a diode with out at one end
    # (extraction may swap drain and source).
    set anode [lindex $plates end]
    foreach m $mos {
        lassign $m dn gn sn
        if {$gn ni {out out_a} && ($dn in {out out_a} || $sn in {out out_a}) && $gn in $plates} {set anode $gn}
    }
    # lo of the last stage: gate of the diode whose other end is a but whose
    # gate is not (M1); gnd for one stage
    set lonode ""
    foreach m $mos {
        lassign $m dn gn sn
        if {$gn ne $anode && $anode in [list $dn $sn] && $gn ni {gnd 0}} {set lonode $gn}
    }
    set pins [list $anode]
    if {$stages > 1} {
        if {$lonode eq ""} {error "fit: no lo node of the last stage in $net"}
        lappend pins $lonode
    }
    foreach line [split $txt \n] {
        set tok [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $tok 0]] eq ".subckt" && [lindex $tok 1] eq $cell} {
            set line ".subckt ${cell}_probe [lrange $tok 2 end] [join $pins]"
        } elseif {[string tolower [lindex $tok 0]] eq ".ends" && [lindex $tok 1] eq $cell} {
            set line ".ends ${cell}_probe"
        }
        append out $line \n
    }
    set path [file normalize [file join $dir ${cell}_probe.spice]]
    dr::msim::write $path $out
    return [list $path [join $extra] [expr {[llength $pins] > 1}]]
}

# char_deck: characterisation deck at TEMP (C).
proc dr::fit::char_deck {d cell net temp probe extra haslo} {
    set vb [char_vbody $d]
    set mos "sg13_lv_nmos w=[dict get $d w]u l=[dict get $d l]u ng=[dict get $d nf] $extra"
    set t "* fit.tcl characterisation of $cell at $temp C\n[dr::msim::libs]"
    append t ".include $net\n.temp $temp\n"
    append t "Vd d 0 0\nVs s 0 0\nVb b 0 $vb\nXM d d s b $mos\n"
    append t "Vbj bj 0 0.5\nXJ 0 0 0 bj $mos\n"
    append t "Vc1 nc1 0 dc 0 ac 1\nXC1 nc1 0 cap_cmim w=[dict get $d c1_w]u l=[dict get $d c1_l]u\n"
    append t "Vc2 nc2 0 dc 0 ac 1\nXC2 nc2 0 cap_cmim w=[dict get $d c2_w]u l=[dict get $d c2_l]u\n"
    append t [char_probes $d $cell $probe $haslo $vb]
    append t [char_hold $d $cell $haslo]
    append t [char_control $d $temp $haslo]
    return $t
}

# pad_load: the pad load of node NODE, element names with suffix SFX.
proc dr::fit::pad_load {sfx node} {
    set c [dr::tap::conds]
    return "Rl$sfx $node 0 [dict get $c pad_r_ohm]\nCl$sfx $node 0 [dict get $c pad_c_f]\n"
}

# bias_map: every body (power) pin of D on the characterisation bias vbd.
proc dr::fit::bias_map {d} {
    set m [dict create]
    foreach p [dr::msim::power_pins $d] {dict set m $p vbd}
    return $m
}

# char_probes: probe p (node a driven, rf pins at AC ground, outputs on the
# pad load), the cell dut (input capacitance at the first tap's rf) and
# probe q (the first tap's out held at 0 V by Vqo, whose current is the
# a -> out coupling: M2's gate-source and overlap capacitance).
proc dr::fit::char_probes {d cell probe haslo vb} {
    set taps [dr::msim::taps $d]
    set pmap [bias_map $d]; set dmap [bias_map $d]; set qmap [bias_map $d]
    set t ""
    foreach tp $taps {
        lassign $tp rf out
        dict set pmap $rf 0; dict set pmap $out p_$out
        dict set dmap $rf [expr {$rf eq [lindex $taps 0 0] ? "rf" : 0}]
        append t [pad_load p_$out p_$out] [pad_load _$out $out]
    }
    append t ".include $probe\nVna na 0 dc 0 ac 1\n"
    append t "[string trimright [dr::msim::xline $d p {} $pmap]] na[expr {$haslo ? " pl_free" : ""}] ${cell}_probe\n"
    append t "Vrf rf 0 dc 0 ac 1\n[dr::msim::xline $d dut $cell $dmap]Vbd vbd 0 $vb\n"
    foreach tp $taps {
        lassign $tp rf out
        dict set qmap $rf 0; dict set qmap $out q_$out
        if {$out eq [lindex $taps 0 1]} {append t "Vqo q_$out 0 0\n"} else {append t [pad_load q_$out q_$out]}
    }
    append t "Vnq nq 0 dc 0 ac 1\n[string trimright [dr::msim::xline $d q {} $qmap]] nq[expr {$haslo ? " ql_free" : ""}] ${cell}_probe\n"
    return $t
}

# char_hold: the hold-node probes at cn_bias: the first tap's out (instance
# o) and, for N > 1, the last stage's lo (instance l) driven, rf at AC
# ground, every other out held; node a floats (its C1 to the grounded rf).
proc dr::fit::char_hold {d cell haslo} {
    variable cn_bias
    set taps [dr::msim::taps $d]
    set t ""
    foreach {inst drive} {o out l lo} {
        if {$drive eq "lo" && !$haslo} continue
        set m [bias_map $d]
        foreach tp $taps {
            lassign $tp rf out
            dict set m $rf 0; dict set m $out ${inst}_$out
            if {$drive eq "out" && $out eq [lindex $taps 0 1]} {
                append t "Vn$inst ${inst}_$out 0 dc $cn_bias ac 1\n"
            } else {
                append t "Vh${inst}_$out ${inst}_$out 0 dc $cn_bias\n"
            }
        }
        set tail " ${inst}_a"
        if {$haslo} {
            append tail [expr {$drive eq "lo" ? " ${inst}_lo" : " ${inst}_lofree"}]
            if {$drive eq "lo"} {append t "Vn$inst ${inst}_lo 0 dc $cn_bias ac 1\n"}
        }
        append t "[string trimright [dr::msim::xline $d $inst {} $m]]$tail ${cell}_probe\n"
    }
    return $t
}

# char_control: the analyses: DC of the diode and the body junction, AC of
# the capacitances, node a's capacitance against its DC voltage.
proc dr::fit::char_control {d temp haslo} {
    variable f_ac; variable cv_bias
    # sources of stage k sit up to about (k - 1) * 0.5 V above stage 1's
    set vsmax [expr {0.6 + 0.5 * ([dict get $d stages] - 1)}]
    set t ".control\n"
    append t "dc Vd -0.3 [expr {$vsmax + 1.0}] 0.02 Vs 0 $vsmax 0.2\nwrdata mos_$temp.dat -i(Vd) v(s)\n"
    append t "dc Vbj 0.3 0.7 0.02\nwrdata jun_$temp.dat -i(Vbj)\n"
    append t "ac lin 1 $f_ac $f_ac\n"
    foreach {k src} {c1 Vc1 c2 Vc2 ca Vna cin Vrf} {
        append t "let $k = -imag(i($src))/(2*pi*$f_ac)\necho RESULT $k \$&$k\n"
    }
    append t "let cao = abs(imag(i(Vqo)))/(2*pi*$f_ac)\necho RESULT cao \$&cao\n"
    append t "let cnout = -imag(i(Vno))/(2*pi*$f_ac)\necho RESULT cnout \$&cnout\n"
    if {$haslo} {append t "let cnlo = -imag(i(Vnl))/(2*pi*$f_ac)\necho RESULT cnlo \$&cnlo\n"}
    append t "foreach va $cv_bias\n alter Vna dc = \$va\n ac lin 1 $f_ac $f_ac\n"
    append t " let cav = -imag(i(Vna))/(2*pi*$f_ac)\n echo RESULT cv_\$va \$&cav\nend\n"
    return "$t.endc\n.end\n"
}

# polyfit3: least-squares cubic through {x y} pairs -> {a0 a1 a2 a3}.
proc dr::fit::polyfit3 {xy} {
    set m {}; set b {}
    for {set i 0} {$i < 4} {incr i} {
        set row {}
        for {set j 0} {$j < 4} {incr j} {
            set s 0
            foreach p $xy {set s [expr {$s + [lindex $p 0] ** ($i + $j)}]}
            lappend row $s
        }
        set s 0
        foreach p $xy {set s [expr {$s + [lindex $p 1] * [lindex $p 0] ** $i}]}
        lappend m $row; lappend b $s
    }
    # Gauss elimination with partial pivoting
    for {set k 0} {$k < 4} {incr k} {
        set piv $k
        for {set i [expr {$k + 1}]} {$i < 4} {incr i} {
            if {abs([lindex $m $i $k]) > abs([lindex $m $piv $k])} {set piv $i}
        }
        set tr [lindex $m $k]; lset m $k [lindex $m $piv]; lset m $piv $tr
        set tb [lindex $b $k]; lset b $k [lindex $b $piv]; lset b $piv $tb
        for {set i [expr {$k + 1}]} {$i < 4} {incr i} {
            set f [expr {[lindex $m $i $k] / [lindex $m $k $k]}]
            for {set j $k} {$j < 4} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] - $f * [lindex $m $k $j]}]
            }
            lset b $i [expr {[lindex $b $i] - $f * [lindex $b $k]}]
        }
    }
    set x {0 0 0 0}
    for {set i 3} {$i >= 0} {incr i -1} {
        set s [lindex $b $i]
        for {set j [expr {$i + 1}]} {$j < 4} {incr j} {set s [expr {$s - [lindex $m $i $j] * [lindex $x $j]}]}
        lset x $i [expr {$s / [lindex $m $i $i]}]
    }
    return $x
}

# ---------------------------------------------------------------------------
# softplus: ln(1+exp(x)), overflow-safe (same form as the Verilog-A).
proc dr::fit::softplus {x} {
    if {$x > 40} {return $x}
    return [expr {log(1 + exp($x))}]
}

# chan_f: channel current per unit is of a diode-connected device (d = g),
# source-referenced EKV with a quadratic body effect (same form as the Verilog-A):
#   vth = vt0 + gam*vsb + gb2*vsb^2, ff = softplus((vgs - vth)/(2 n vt)),
#   fr = softplus(((vgs - vth)/n - vds)/(2 vt)), i = (ff^2 - fr^2)/(1 + th*ff)
# VD, VS are bulk-referenced.
proc dr::fit::chan_f {vd vs vt0 n th vt {gam 0} {gb2 0}} {
    set vds [expr {$vd - $vs}]
    set vov [expr {($vds - $vt0 - $gam * $vs - $gb2 * $vs * $vs) / $n}]
    set ff [softplus [expr {$vov / (2 * $vt)}]]
    set fr [softplus [expr {($vov - $vds) / (2 * $vt)}]]
    return [expr {($ff * $ff - $fr * $fr) / (1 + $th * $ff)}]
}

# mos_points: {vd_b vs_b i} of the DC sweep, bulk-referenced, channel-dominated.
# The body -> drain and body -> source junction currents (ISJ, NJ at TEMP) are
# removed from the measured drain current first.
proc dr::fit::mos_points {path vb isj nj temp} {
    variable i_min; variable vds_max
    set vt [vt_of $temp]
    set pts {}
    foreach r [dr::msim::read_cols $path] {
        lassign $r vd i - vs
        set ij [expr {$isj * (exp(($vb - $vd) / ($nj * $vt)) - 1)}]
        set i [expr {$i + $ij}]
        if {$vd - $vs < 0.02 || $vd - $vs > $vds_max || $i < $i_min || $i < 3 * abs($ij)} continue
        lappend pts [list [expr {$vd - $vb}] [expr {$vs - $vb}] $i]
    }
    if {[llength $pts] < 20} {error "fit: only [llength $pts] channel points in $path"}
    return $pts
}

# cost: weighted sum of squared log errors for P = {vt0 n th gam gb2}; also
# returns ln(is).  Points above vds_low weigh w_high (the detector works
# mostly at small diode voltages; strong inversion only sets the peaks).
proc dr::fit::cost {pts p vt} {
    variable vds_low; variable w_high
    lassign $p vt0 n th sg g2
    if {$n < 1.0 || $n > 3.0 || $th < 0 || $sg < -0.5 || $sg > 1.5 || abs($g2) > 1} {return {1e99 0}}
    set r {}; set ws {}
    foreach q $pts {
        lassign $q vd vs i
        set f [chan_f $vd $vs $vt0 $n $th $vt $sg $g2]
        if {$f <= 0} {return {1e99 0}}
        lappend r [expr {log($i) - log($f)}]
        lappend ws [expr {$vd - $vs <= $vds_low ? 1.0 : $w_high}]
    }
    set sw 0; set swr 0
    foreach e $r w $ws {set sw [expr {$sw + $w}]; set swr [expr {$swr + $w * $e}]}
    set m [expr {$swr / $sw}]
    set s 0
    foreach e $r w $ws {set s [expr {$s + $w * ($e - $m) ** 2}]}
    return [list [expr {$s * [llength $r] / $sw}] $m]
}

# nelder_mead: minimises cost over P0 with steps STEP; returns best point.
proc dr::fit::nelder_mead {pts p0 step vt {iters 300}} {
    set simplex [list $p0]
    for {set i 0} {$i < [llength $p0]} {incr i} {
        set p $p0
        lset p $i [expr {[lindex $p $i] + [lindex $step $i]}]
        lappend simplex $p
    }
    set f {}
    foreach p $simplex {lappend f [lindex [cost $pts $p $vt] 0]}
    set dim [llength $p0]
    for {set it 0} {$it < $iters} {incr it} {
        set order [lsort -real -indices $f]
        set s2 {}; set f2 {}
        foreach k $order {lappend s2 [lindex $simplex $k]; lappend f2 [lindex $f $k]}
        set simplex $s2; set f $f2
        if {[lindex $f end] - [lindex $f 0] < 1e-9} break
        set c {}
        for {set j 0} {$j < $dim} {incr j} {
            set sum 0
            foreach p [lrange $simplex 0 end-1] {set sum [expr {$sum + [lindex $p $j]}]}
            lappend c [expr {$sum / $dim}]
        }
        set worst [lindex $simplex end]
        set xr {}; foreach cj $c wj $worst {lappend xr [expr {2 * $cj - $wj}]}
        set fr [lindex [cost $pts $xr $vt] 0]
        if {$fr < [lindex $f 0]} {
            set xe {}; foreach cj $c wj $worst {lappend xe [expr {3 * $cj - 2 * $wj}]}
            set fe [lindex [cost $pts $xe $vt] 0]
            if {$fe < $fr} {lset simplex end $xe; lset f end $fe} else {lset simplex end $xr; lset f end $fr}
        } elseif {$fr < [lindex $f end-1]} {
            lset simplex end $xr; lset f end $fr
        } else {
            set xc {}; foreach cj $c wj $worst {lappend xc [expr {0.5 * ($cj + $wj)}]}
            set fc [lindex [cost $pts $xc $vt] 0]
            if {$fc < [lindex $f end]} {
                lset simplex end $xc; lset f end $fc
            } else {
                set b [lindex $simplex 0]
                for {set k 1} {$k <= $dim} {incr k} {
                    set p {}; foreach bj $b pj [lindex $simplex $k] {lappend p [expr {0.5 * ($bj + $pj)}]}
                    lset simplex $k $p
                    lset f $k [lindex [cost $pts $p $vt] 0]
                }
            }
        }
    }
    return [lindex $simplex [lindex [lsort -real -indices $f] 0]]
}

# vt_of: thermal voltage at TEMP (C).
proc dr::fit::vt_of {temp} {
    return [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
}

# isj_at: per-junction saturation current at TEMP from the fitted dict.
proc dr::fit::isj_at {isjl t} {return [dict get $isjl $t]}

# ---------------------------------------------------------------------------
# fit_all: runs the decks and returns the parameter dict.
proc dr::fit::fit_all {d cell net dir} {
    variable temps
    set probe [probe_netlist $net $cell $dir [dict get $d stages]]
    set decks {}
    foreach t $temps {
        set deck [file join $dir char_$t.cir]
        dr::msim::write $deck [char_deck $d $cell $net $t {*}$probe]
        lappend decks $deck
    }
    set res [dr::msim::run_many $decks]
    set jun [fit_junction $dir]
    set ch [fit_channel $d $dir $jun]
    set caps [fit_caps $d $dir $res]
    return [dict merge $caps $ch [dict create isj [dict get $jun isj] nj [dict get $jun nj] \
        eg [dict get $jun eg] tnomc $dr::msim::T0c _net $net]]
}

# fit_junction: the body junctions from the sweeps jun_<T>.dat in DIR (two
# junctions, d and s, in each): nj at 27 C, isj per temperature with nj
# fixed, eg from the Arrhenius line.  Returns {nj isjl isj eg}.
proc dr::fit::fit_junction {dir} {
    variable temps; variable vj_range
    set tn $dr::msim::T0c
    set jl {}; set nj 1.0
    foreach t $temps {
        set xy {}
        foreach r [dr::msim::read_cols [file join $dir jun_$t.dat]] {
            lassign $r v i
            if {$v >= [lindex $vj_range 0] && $v <= [lindex $vj_range 1] && $i > 0} {
                lappend xy [list $v [expr {log($i / 2)}]]
            }
        }
        lassign [dr::msim::linfit $xy] a b
        if {$t == $tn} {set nj [expr {1 / ($a * [vt_of $t])}]}
        lappend jl [list $t $xy]
    }
    set arr {}; set isjl [dict create]
    foreach tj $jl {
        lassign $tj t xy
        set s 0
        foreach p $xy {set s [expr {$s + [lindex $p 1] - [lindex $p 0] / ($nj * [vt_of $t])}]}
        set lnisj [expr {$s / [llength $xy]}]
        dict set isjl $t [expr {exp($lnisj)}]
        set tk [expr {$t + 273.15}]; set t0k [expr {$tn + 273.15}]
        lappend arr [list [expr {(1 / $t0k - 1 / $tk) / 8.617333e-5}] [expr {$lnisj - 3 * log($tk / $t0k)}]]
    }
    lassign [dr::msim::linfit $arr] eg lnisj0
    return [dict create nj $nj isjl $isjl isj [expr {exp($lnisj0)}] eg $eg]
}

# fit_channel: the channel law from the sweeps mos_<T>.dat in DIR: a full
# fit at 27 C, then vt0, n, gam and is per temperature with theta and gb2
# fixed, and their temperature slopes.  JUN: fit_junction's result.
proc dr::fit::fit_channel {d dir jun} {
    variable temps
    set tn $dr::msim::T0c
    set vb [char_vbody $d]
    set nj [dict get $jun nj]; set isjl [dict get $jun isjl]
    set pts [mos_points [file join $dir mos_$tn.dat] $vb [isj_at $isjl $tn] $nj $tn]
    lassign [nelder_mead $pts {0.4 1.3 0.05 0.2 0} {0.05 0.1 0.05 0.1 0.05} [vt_of $tn] 1000] vt0 n th sg g2
    set vtl {}; set isl {}; set rms {}; set nl {}; set gl {}
    foreach t $temps {
        set pts [mos_points [file join $dir mos_$t.dat] $vb [isj_at $isjl $t] $nj $t]
        set p1 [nelder_mead $pts [list $vt0 $n $th $sg $g2] {0.03 0.05 0 0.05 0} [vt_of $t] 400]
        lassign [cost $pts $p1 [vt_of $t]] s lnis
        lappend vtl [list [expr {$t - $tn}] [lindex $p1 0]]
        lappend nl [list [expr {$t - $tn}] [lindex $p1 1]]
        lappend gl [list [expr {$t - $tn}] [lindex $p1 3]]
        lappend isl [list [expr {log(($t + 273.15) / ($tn + 273.15))}] $lnis]
        lappend rms [format %.3f [expr {sqrt($s / [llength $pts])}]]
    }
    lassign [dr::msim::linfit $vtl] kvt vt0c
    lassign [dr::msim::linfit $isl] xt lnis0
    lassign [dr::msim::linfit $nl] kn n
    lassign [dr::msim::linfit $gl] kgam sg
    return [dict create is [expr {exp($lnis0)}] vt0 $vt0c n $n theta $th gam $sg gb2 $g2 \
        kvt $kvt kn $kn kgam $kgam xt $xt _rms_ln_i $rms]
}

# fit_caps: the capacitances from the AC results RES (deck -> values) at
# 27 C: C1, C2, the a -> out coupling cao (cal = cao by the symmetry of the
# two equal diodes), the hold nodes' extra cout and clo, C(v) of node a as
# a cubic with temperature slopes, and crf.
proc dr::fit::fit_caps {d dir res} {
    variable cv_bias; variable temps
    set tn $dr::msim::T0c
    set r27 [dict get $res [file join $dir char_$tn.cir]]
    set c1 [dict get $r27 c1]; set c2 [dict get $r27 c2]; set cao [dict get $r27 cao]
    set cal $cao
    set ca [expr {[dict get $r27 ca] - $c1}]
    # hold nodes: what the out node has beyond C2 and the a -> out coupling
    # (M2's source junction, its gate-bulk share, wiring: cout on every
    # stage's out) and what an inner hold node has beyond that and M1's
    # lo -> a coupling (M1's drain junction and gate-bulk: clo on the lo of
    # stages k > 1).  Without them the model's inner nodes had 9.8 of their
    # 21 fF (tap2_tied), and the couplings carried twice the RF onto them.
    set cout [expr {max(0, [dict get $r27 cnout] - $c2 - $cao)}]
    set clo 0
    if {[dict exists $r27 cnlo]} {
        set clo [expr {max(0, [dict get $r27 cnlo] - $c2 - $cao - $cal - $cout)}]
    }
    # cubic C(v) of node a from the AC bias sweep (gate and junction caps of
    # the devices fall by ~15 % from 0 to 1 V: a linear C(a) cost 1-2 dB at
    # both ends of the amplitude range, scratch run 2026-12-16)
    set xy {}
    foreach v $cv_bias {lappend xy [list $v [expr {[dict get $r27 cv_$v] - $c1 - $cao - $cal}]]}
    lassign [polyfit3 $xy] ca0 ca1 ca2 ca3
    set tca [cv_slopes $dir $res]
    set cin [dict get $r27 cin]
    set crf [expr {max(0, $cin - [dict get $d stages] * $c1 * $ca / ($c1 + $ca))}]
    return [dict create c1 $c1 ca0 $ca0 ca1 $ca1 ca2 $ca2 ca3 $ca3 \
        tca0 [lindex $tca 0] tca1 [lindex $tca 1] tca2 [lindex $tca 2] tca3 [lindex $tca 3] \
        valo [lindex $cv_bias 0] vahi [lindex $cv_bias end] kca 1 crf $crf c2 $c2 cout $cout clo $clo \
        cao $cao cal $cal _cin $cin]
}

# cv_slopes: the temperature slope of each cubic coefficient of C(v) (C(v)
# fitted per temperature from the AC results RES).
proc dr::fit::cv_slopes {dir res} {
    variable cv_bias; variable temps
    set tn $dr::msim::T0c
    set cl {}
    foreach t $temps {
        set rt [dict get $res [file join $dir char_$t.cir]]
        set xy {}
        foreach v $cv_bias {lappend xy [list $v [expr {[dict get $rt cv_$v] - [dict get $rt c1] - 2 * [dict get $rt cao]}]]}
        lappend cl $t [polyfit3 $xy]
    }
    set tca {}
    foreach k {0 1 2 3} {
        set pts {}
        foreach {t co} $cl {lappend pts [list [expr {$t - $tn}] [lindex $co $k]]}
        lappend tca [lindex [dr::msim::linfit $pts] 0]
    }
    return $tca
}

# ---------------------------------------------------------------------------
# modelcard: two .model lines (first stage: crf, no lo junction; stage k > 1:
# the M1 drain junction on lo, crf 0) and the wrapper subcircuit
# <cell>_model with the cell's pins: N stages chained per tap (lo of stage
# k is out of stage k-1), one chain per tap of a pair.
proc dr::fit::modelcard {d cell p} {
    set pins [dr::pins::names $d]
    set ps {}
    dict for {k v} $p {if {![string match _* $k] && $k ne "crf"} {lappend ps "$k=[format %.6g $v]"}}
    set t "* $cell behavioural model (blocks/tap/model/daisy_tap.va), fitted by blocks/tap/model/fit.tcl\n"
    append t "* from [expr {[dict exists $p _source] ? [dict get $p _source] : "extracted"}] transistor runs (mos_tt, cap_typ)"
    if {[dict exists $p _cal_targets]} {
        set w [tcl::mathfunc::max {*}[lmap e [dict get $p _cal_err_db] {expr {abs($e)}}]]
        append t "\n* calibration targets: [dict get $p _cal_targets] (worst [format %.3f $w] dB)"
    }
    append t "\n"
    append t "* Committed view: make model VARIANT=[dict get $d name] refits it.\n"
    # stage 1's M1 drain junction sits on gnd: it carries a share of a
    # current-fed body's bias (body forward_i), so it is modelled there too
    append t ".model ${cell}_va1 daisy_tap [join $ps] crf=[format %.6g [dict get $p crf]] jlo=[expr {[dict get $d body] eq "forward_i"}]\n"
    append t ".model ${cell}_vak daisy_tap [join $ps] crf=0 jlo=1\n"
    append t ".subckt ${cell}_model [join $pins]\n"
    set n [dict get $d stages]
    foreach tp [dr::kind::call [dict get $d kind] chains $d] {
        lassign $tp rf out vb
        set lo gnd
        for {set k 1} {$k <= $n} {incr k} {
            set o [expr {$k == $n ? $out : "${out}_$k"}]
            append t "N${k}_$out $rf $o $lo gnd $vb ${cell}_va[expr {$k == 1 ? 1 : "k"}]\n"
            set lo $o
        }
    }
    append t ".ends ${cell}_model\n"
    return $t
}

# ---------------------------------------------------------------------------
# linsolve: solves M x = B (lists) by Gauss elimination with pivoting.
proc dr::fit::linsolve {m b} {
    set n [llength $b]
    for {set k 0} {$k < $n} {incr k} {
        set piv $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $m $i $k]) > abs([lindex $m $piv $k])} {set piv $i}
        }
        set tr [lindex $m $k]; lset m $k [lindex $m $piv]; lset m $piv $tr
        set tb [lindex $b $k]; lset b $k [lindex $b $piv]; lset b $piv $tb
        if {abs([lindex $m $k $k]) < 1e-15} {error "fit: singular calibration Jacobian"}
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set f [expr {[lindex $m $i $k] / [lindex $m $k $k]}]
            for {set j $k} {$j < $n} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] - $f * [lindex $m $k $j]}]
            }
            lset b $i [expr {[lindex $b $i] - $f * [lindex $b $k]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set s [lindex $b $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {set s [expr {$s - [lindex $m $i $j] * [lindex $x $j]}]}
        lset x $i [expr {$s / [lindex $m $i $i]}]
    }
    return $x
}

# cal_errors: dB errors of the model with parameters Q at the calibration
# targets TGT: a zero-RF name (pedestal ratio) or an amplitude point (ratio
# of the output changes against zero RF at the same temperature).
proc dr::fit::cal_errors {d cell q dir pre tr tgt} {
    file mkdir $dir
    dr::msim::write [file join $dir card.spice] [modelcard $d $cell $q]
    set need $tgt
    foreach c $tgt {
        set z [dr::acc::ref_of [temp_of $c]]
        if {$z ni $need} {lappend need $z}
    }
    set r [dr::acc::run_points $d ${cell}_model [file normalize [file join $dir card.spice]] $dir $pre $need]
    set e {}
    foreach c $tgt {
        set z [dr::acc::ref_of [temp_of $c]]
        if {$c eq $z} {
            lappend e [expr {20 * log10([dict get $r $z] / [dict get $tr $z])}]
            continue
        }
        set dt [expr {[dict get $tr $c] - [dict get $tr $z]}]
        set dm [expr {[dict get $r $c] - [dict get $r $z]}]
        if {$dt <= 0 || $dm <= 0} {error "fit: calibration point $c has no output change"}
        lappend e [expr {20 * log10($dm / $dt)}]
    }
    return $e
}

# temp_of: temperature (C) of sampled point NAME.
proc dr::fit::temp_of {name} {
    foreach {n t f a} $dr::acc::points {if {$n eq $name} {return $t}}
    error "fit: no sampled point '$name'"
}

# cal_apply: parameters P with the calibration offsets X on KNOBS
# (isj: ln factor; cc: ln factor on the couplings cao and cal; vt0, kvt,
# kn: additive).
proc dr::fit::cal_apply {p knobs x} {
    foreach k $knobs v $x {
        switch -- $k {
            isj {dict set p isj [expr {[dict get $p isj] * exp($v)}]}
            cc {
                foreach c {cao cal} {dict set p $c [expr {[dict get $p $c] * exp($v)}]}
            }
            default {dict set p $k [expr {[dict get $p $k] + $v}]}
        }
    }
    return $p
}

# calibrate: the DC sweeps of a lone device and the AC couplings at one bias
# do not carry over exactly to the laid-out cell under RF (shared, wired
# junctions; gate charge that moves with the diode's conduction), so a few
# parameters are trimmed against transistor transient runs of ref.txt
# (cal_set: knobs, targets, weights).  Weighted least squares by
# Levenberg-Marquardt: a finite-difference Jacobian at the start, Broyden
# updates after (one model run per step), a step kept only when it lowers
# the cost, each step clipped to its knob's maxstep.
proc dr::fit::calibrate {d cell p dir tranfile} {
    variable cal_set
    set tr [dr::msim::read_dict $tranfile]
    set osdi [file join [file dirname $dir] model.osdi]
    if {![file exists $osdi]} {error "fit: missing $osdi (make build/[dict get $d name]/model/model.osdi)"}
    set pre "pre_osdi [file normalize $osdi]\n"
    set cs [dict get $cal_set [expr {[dr::tap::isolated $d] ? "forward" : "tied"}]]
    set knobs {}; set steps {}; set maxstep {}
    foreach {k st ms} [dict get $cs knobs] {lappend knobs $k; lappend steps $st; lappend maxstep $ms}
    set tgt {}; set wt {}
    foreach {t w} [dict get $cs targets] {lappend tgt $t; lappend wt $w}
    set x [lrepeat [llength $knobs] 0.0]
    set e0 [cal_errors $d $cell [cal_apply $p $knobs $x] [file join $dir cal_0] $pre $tr $tgt]
    set c0 [cal_cost $e0 $wt]
    set m [cal_jacobian $d $cell $p $knobs $steps $x $e0 [file join $dir jac_0] $pre $tr $tgt]
    set fresh 1
    set lam 1e-3
    for {set it 1} {$it <= 12} {incr it} {
        puts "calibrate [expr {$it - 1}]: $knobs [lmap v $x {format %.4g $v}] err_db [lmap v $e0 {format %.3f $v}] cost [format %.4g $c0] lambda [format %.1g $lam]"
        if {[tcl::mathfunc::max {*}[lmap e $e0 {expr {abs($e)}}]] < 0.02} break
        set dx [lm_step $m $wt $e0 $lam]
        set dx [lmap di $dx ms $maxstep {expr {max(-$ms, min($ms, $di))}}]
        set x1 [lmap xi $x di $dx {expr {$xi + $di}}]
        set e1 [cal_errors $d $cell [cal_apply $p $knobs $x1] [file join $dir cal_$it] $pre $tr $tgt]
        set c1 [cal_cost $e1 $wt]
        set m [broyden $m $dx $e0 $e1]
        if {$c1 < $c0} {
            set x $x1; set e0 $e1; set c0 $c1; set lam [expr {max(1e-4, $lam / 3)}]
            set fresh 0
        } elseif {!$fresh} {
            # a Broyden Jacobian that led uphill: measure it again here
            set m [cal_jacobian $d $cell $p $knobs $steps $x $e0 [file join $dir jac_$it] $pre $tr $tgt]
            set fresh 1
        } else {
            set lam [expr {$lam * 4}]
        }
    }
    puts "calibrate end: $knobs [lmap v $x {format %.4g $v}] err_db [lmap v $e0 {format %.3f $v}] cost [format %.4g $c0]"
    return [cal_finish $d $p $knobs $x $tgt $e0]
}

# lm_step: the Levenberg-Marquardt step dx of Jacobian M, weights WT, errors
# E and damping LAM: (J'WJ + lam diag(J'WJ)) dx = -J'We.
proc dr::fit::lm_step {m wt e lam} {
    set nx [llength [lindex $m 0]]; set ne [llength $e]
    set a {}; set g {}
    for {set k 0} {$k < $nx} {incr k} {
        set row {}
        for {set j 0} {$j < $nx} {incr j} {
            set s 0.0
            for {set i 0} {$i < $ne} {incr i} {
                set s [expr {$s + [lindex $wt $i] * [lindex $m $i $k] * [lindex $m $i $j]}]
            }
            lappend row $s
        }
        lset row $k [expr {[lindex $row $k] * (1 + $lam) + 1e-12}]
        lappend a $row
        set s 0.0
        for {set i 0} {$i < $ne} {incr i} {set s [expr {$s - [lindex $wt $i] * [lindex $m $i $k] * [lindex $e $i]}]}
        lappend g $s
    }
    return [linsolve $a $g]
}

# broyden: Jacobian M updated with the step DX that moved the errors from
# E0 to E1: m += (de - m dx) dx' / (dx . dx).
proc dr::fit::broyden {m dx e0 e1} {
    set nx [llength $dx]
    set dd 0.0
    foreach di $dx {set dd [expr {$dd + $di * $di}]}
    if {$dd <= 0} {return $m}
    for {set i 0} {$i < [llength $e0]} {incr i} {
        set mdx 0.0
        for {set k 0} {$k < $nx} {incr k} {set mdx [expr {$mdx + [lindex $m $i $k] * [lindex $dx $k]}]}
        set r [expr {([lindex $e1 $i] - [lindex $e0 $i] - $mdx) / $dd}]
        for {set k 0} {$k < $nx} {incr k} {
            lset m $i $k [expr {[lindex $m $i $k] + $r * [lindex $dx $k]}]
        }
    }
    return $m
}

# cal_finish: P with the calibrated knobs X applied, the untrimmed values
# and the targets' errors E recorded, and crf kept at the transistor-level
# input capacitance.
proc dr::fit::cal_finish {d p knobs x tgt e} {
    set p0 $p
    set p [cal_apply $p $knobs $x]
    foreach k $knobs {if {[dict exists $p0 $k]} {dict set p _${k}_dc [dict get $p0 $k]}}
    dict set p _cal_targets $tgt
    dict set p _cal_err_db $e
    set c1 [dict get $p c1]
    set ca [expr {[dict get $p kca] * [dict get $p ca0] + [dict get $p cao] + [dict get $p cal]}]   ;# node a at 0 V
    dict set p crf [expr {max(0, [dict get $p _cin] - [dict get $d stages] * $c1 * $ca / ($c1 + $ca))}]
    return $p
}

# cal_jacobian: finite-difference Jacobian m(i, k) = d e_i / d x_k at X,
# whose errors are E0 (one model run per knob, in DIR_k).
proc dr::fit::cal_jacobian {d cell p knobs steps x e0 dir pre tr tgt} {
    set m {}
    foreach e $e0 {lappend m [lrepeat [llength $knobs] 0.0]}
    for {set k 0} {$k < [llength $knobs]} {incr k} {
        set xp $x; lset xp $k [expr {[lindex $x $k] + [lindex $steps $k]}]
        set ek [cal_errors $d $cell [cal_apply $p $knobs $xp] ${dir}_$k $pre $tr $tgt]
        for {set i 0} {$i < [llength $e0]} {incr i} {
            lset m $i $k [expr {([lindex $ek $i] - [lindex $e0 $i]) / [lindex $steps $k]}]
        }
    }
    return $m
}

# cal_cost: weighted sum of squared dB errors.
proc dr::fit::cal_cost {e w} {
    set s 0.0
    foreach ei $e wi $w {set s [expr {$s + $wi * $ei * $ei}]}
    return $s
}
