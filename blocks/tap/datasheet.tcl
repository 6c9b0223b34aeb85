# datasheet.tcl -- the tap's own datasheet sections and plots (hooks of
# lib/datasheet.tcl and lib/plots.tcl), from the bench results in DIR.

namespace eval dr::tap {
    namespace path ::dr::json
}
source [file join [dr::kind::dir tap] datasheet_bias.tcl]

# datasheet_sections: the tap's sections, in page order.
proc dr::tap::datasheet_sections {d dir} {
    return [list [ds_caps $d] [ds_reading $d $dir] [ds_heavy $dir] [ds_pedestal $dir] [ds_body $d $dir] \
        [ds_gate $d $dir] [ds_replica $d $dir] [ds_mc $dir] [ds_lna $dir] [ds_voltmeter $dir] [ds_gain_four $d $dir]]
}

# ds_caps: the drawn capacitors (plate and value at the three MIM corners).
proc dr::tap::ds_caps {d} {
    set t "## Capacitors as drawn\n\nValue from the kit's cmim model (area and perimeter terms) at each MIM corner.\n\n"
    append t [dr::ds::row {Cap Plate {cap_typ [fF]} {cap_bcs [fF]} {cap_wcs [fF]} Asked}] [dr::ds::row {--- --- --- --- --- ---}]
    foreach c [concat {c1 c2} [expr {[gated $d] ? {cc cd} : {}}]] {
        set w [dict get $d ${c}_w]; set l [dict get $d [expr {[dict exists $d ${c}_l] ? "${c}_l" : "${c}_w"}]]
        set asked [expr {[dict exists $d ${c}_asked] ? "[dict get $d ${c}_asked] fF" : "plate"}]
        append t [dr::ds::row [list [string toupper $c] "$w x $l um" {*}[lmap k {cap_typ cap_bcs cap_wcs} {cmim_fF $w $l $k}] $asked]]
    }
    return "$t\n"
}

# ds_reading: output change at typical against input amplitude and power.
proc dr::tap::ds_reading {d dir} {
    set dat [dr::bench::read_dat $dir amplitude]
    set r0 [dr::cond::get source_ohm]
    set t "## Reading the DC voltmeter\n\nOutput change at typical against input amplitude, with the power that amplitude\n"
    append t "carries into $r0 ohm: P = A^2 / (2 * $r0). Subtract the zero-RF reading (the pedestal) first; the\n"
    append t "readings assume the stated voltmeter load ([expr {[dict get $::dr::tap::cond pad_r_ohm] / 1e6}] Mohm || [expr {[dict get $::dr::tap::cond pad_c_f] * 1e15}] fF).\n\n"
    append t [dr::ds::row {{Amplitude [V pk]} {Input power [dBm]} {Output change [mV]}}] [dr::ds::row {--- --- ---}]
    foreach pt [lsort -real -index 0 [dict get $dat curve [dr::bench::typical_name]]] {
        lassign $pt a v
        set p [expr {10.0 * log10($a * $a / (2.0 * $r0) / 1e-3)}]
        append t [dr::ds::row [list [dr::ds::sig4 $a] [format %.2f $p] [dr::ds::sig4 [expr {$v * 1e3}]]]]
    }
    return "$t\n"
}

# ds_heavy: the reading into the second, heavier voltmeter load and the
# tap's output resistance (Thevenin from the two loads), typical corner.
proc dr::tap::ds_heavy {dir} {
    set dat [dr::bench::read_dat $dir amplitude]
    set h [dict get $dat heavy]
    set curve [dict get $dat curve [dict get $h corner]]
    set r1 [expr {[dict get $::dr::tap::cond pad_r_ohm] / 1e6}]; set c1 [expr {[dict get $::dr::tap::cond pad_c_f] * 1e15}]
    set r2 [expr {[dict get $h r_ohm] / 1e6}]; set c2 [expr {[dict get $h c_f] * 1e12}]
    set t "## Output resistance and a heavier voltmeter load\n\nThe tap is a high-impedance DC source: its reading depends on the voltmeter's input resistance.\n"
    append t "The reading table above is for $r1 Mohm || $c1 fF (a 5.5-digit voltmeter on its 10 Mohm\n"
    append t "ranges); a heavier meter input of $r2 Mohm || $c2 pF reads less, as the table shows.\n"
    append t "Output resistance: the tap as a Thevenin source from the two loads, Ro = (V1 - V2) / (V2 / R2 - V1 / R1)\n"
    append t "(large-signal, per amplitude; [dict get $h corner], [dr::io::rel $dir]).\n\n"
    append t [dr::ds::row [list {Amplitude [V pk]} "Change into $r1 Mohm || $c1 fF \[mV\]" "Change into $r2 Mohm || $c2 pF \[mV\]" {Output resistance [Mohm]}]]
    append t [dr::ds::row {--- --- --- ---}]
    set ro [rout_of $curve $h]
    foreach p [lsort -real -index 0 [dict get $h curve]] {
        lassign $p a v2
        set v1 [at_amp $curve $a]
        set r [lindex [lsearch -inline -real -index 0 $ro $a] 1]
        append t [dr::ds::row [list [dr::ds::sig4 $a] [dr::ds::sig4 [expr {$v1 * 1e3}]] [dr::ds::sig4 [expr {$v2 * 1e3}]] \
            [expr {$r eq "" ? "-" : [dr::ds::sig4 [expr {$r / 1e6}]]}]]]
    }
    return "$t\n"
}

# ds_pedestal: the zero-RF output per corner, coldest first.
proc dr::tap::ds_pedestal {dir} {
    set dat [dr::bench::read_dat $dir amplitude]
    set t "## Pedestal\n\nZero-RF output of `out` per corner; the detector output is the change against it, never the pedestal.\n\n"
    append t [dr::ds::row {{Temp [C]} MOS MIM {Bias x} {Pedestal [mV]}}] [dr::ds::row {--- --- --- --- ---}]
    set l {}
    dict for {c p} [dict get $dat ped] {lappend l [list [dict get $dat corners $c temp] $c $p]}
    foreach e [lsort -real -index 0 [lsort -index 1 $l]] {
        lassign $e tc c p
        set cd [dict get $dat corners $c]
        append t [dr::ds::row [list $tc [dict get $cd mos] [dict get $cd cap] [dict get $cd vrel] [dr::ds::sig4 [expr {$p * 1e3}]]]]
    }
    return "$t\n"
}

# ds_mc: the tap-to-tap mismatch (fixed-seed Monte Carlo).
proc dr::tap::ds_mc {dir} {
    set dat [dr::bench::read_dat $dir mc]
    set t "## Monte Carlo (mismatch)\n\nKit mismatch sections, seed [dr::cond::get mc_seed]; tap-to-tap offsets of the output change at the reference amplitude.\n\n"
    append t [dr::ds::row {Corner Samples {Mean change [mV]} {Sigma of offset [mV]} {Sigma of pedestal offset [mV]} {Mean offset [mV]} {abs(mean) + 3 sigma [dB]}}]
    append t [dr::ds::row {--- --- --- --- --- --- ---}]
    dict for {c s} [dict get $dat sigma_v] {
        append t [dr::ds::row [list $c [llength [dict get $dat change_v $c]] [dr::ds::sig4 [expr {[dict get $dat mean_change_v $c] * 1e3}]] \
            [dr::ds::sig4 [expr {$s * 1e3}]] [dr::ds::sig4 [expr {[dict get $dat ped_sigma_v $c] * 1e3}]] \
            [dr::ds::sig4 [expr {[dr::bench::mean [dict get $dat offset_v $c]] * 1e3}]] [dr::ds::sig4 [mismatch_db $dir]]]]
    }
    return "$t\n"
}

# ds_lna: the LNA under test with and without the taps, per corner.
proc dr::tap::ds_lna {dir} {
    set dat [dr::bench::read_dat $dir loading]
    set t "## The LNA under test (bench fixture)\n\nThe loading, gain and compression benches put the taps on a 2.4 GHz inductively degenerated cascode LNA\n"
    append t "(blocks/tap/benches/tap_lna.spice: sg13_lv_nmos, cap_cmim and rppd from the kit; the kit has no simulation\n"
    append t "model for its inductors, so the fixture's header builds their equivalent circuit from the kit's TopMetal2\n"
    append t "figures and states the Q it gives). Document 000's LNA (Fig. 5, Tables I and II) is the model of the\n"
    append t "experiment. 50 ohm ports; S21 and S11 from .ac, NF from .noise, input P1dB (available power) from the\n"
    append t "fundamental of a transient of the LNA alone; with taps = a tap on the input and one on the output.\n\n"
    append t [dr::ds::row {Corner {S21 [dB]} {S21 with taps [dB]} {Change, both taps [dB]} {Change, one tap (worse) [dB]} {S11 [dB]} {S11 with taps [dB]} {NF [dB]} {NF with taps [dB]} {Input P1dB [dBm]}}]
    append t [dr::ds::row {--- --- --- --- --- --- --- --- --- ---}]
    dict for {n c} [dict get $dat corners] {
        set p1 [expr {[dict exists $dat lna_p1db $n] ? [dict get $dat lna_p1db $n] : "-"}]
        set f [lmap k {s21_without s21_with loading_both loading s11_without s11_with nf_without nf_with} {
            format [expr {$k in {loading_both loading} ? "%.3f" : "%.2f"}] [dict get $dat $k $n]}]
        append t [dr::ds::row [list $n {*}$f [expr {[string is double -strict $p1] ? [format %.1f $p1] : $p1}]]]
    }
    return "$t\n"
}

# temp_curves: {temp corner curve} of the amplitude bench for -40, 27 and
# 85 C: the typical process at that temperature when the bench ran it,
# else the bench's corner at that temperature.
proc dr::tap::temp_curves {dat} {
    set l {}
    foreach tc {-40 27 85} {
        set pick ""
        dict for {n c} [dict get $dat corners] {
            if {[dict get $c temp] != $tc} continue
            if {$pick eq "" || ([dict get $c mos] eq "mos_tt" && [dict get $c cap] eq "cap_typ" && [dict get $c vrel] == 1.0)} {set pick $n}
        }
        if {$pick ne ""} {lappend l [list $tc $pick [dict get $dat curve $pick]]}
    }
    return $l
}

# ds_volt_table: the volts-to-dBm table of the tap at -40/27/85 C.
proc dr::tap::ds_volt_table {dat} {
    set r0 [dr::cond::get source_ohm]
    set tc [temp_curves $dat]
    set t "Reading table (output change against the input power at the tap's rf pin, P = A^2 / (2 x $r0 ohm)):\n\n"
    append t [dr::ds::row [concat {{Amplitude [V pk]} {Power [dBm]}} [lmap e $tc {format "%s C, %s \[mV\]" [lindex $e 0] [lindex $e 1]}]]]
    append t [dr::ds::row [lrepeat [expr {2 + [llength $tc]}] ---]]
    foreach p [lsort -real -index 0 [lindex $tc 0 2]] {
        set a [lindex $p 0]
        set vs [lmap e $tc {at_amp [lindex $e 2] $a}]
        if {"" in $vs} continue
        set pw [expr {10.0 * log10($a * $a / (2.0 * $r0) / 1e-3)}]
        append t [dr::ds::row [concat [dr::ds::sig4 $a] [format %.2f $pw] [lmap v $vs {dr::ds::sig4 [expr {$v * 1e3}]}]]]
    }
    return "$t\n"
}

# ds_voltmeter: the reading procedure, the tables and a worked example.
proc dr::tap::ds_voltmeter {dir} {
    set amp [dr::bench::read_dat $dir amplitude]
    set t "## Reading gain and compression with a DC voltmeter\n\nOne tap on the LNA's input, one on its output (the benches wire them so). Procedure:\n\n"
    append t "1. RF off: read both taps (their pedestals). 2. RF on: read both again; subtract each pedestal: the changes.\n"
    append t "3. Turn each change into an amplitude (or a power into 50 ohm) through the table below at the die's temperature\n"
    append t "   (interpolate between rows in log(volts) against dBm). 4. Gain = P_out - P_in = 20 log(A_out / A_in); read it\n"
    append t "   well below compression (the gain bench reads at [dict get $::dr::tap::lna gain_pav_dbm] dBm available).\n"
    append t "5. Compression: step the input power (2 dB or finer near compression), repeat 2 to 4 at each step, and find\n"
    append t "   the input power (read by the input tap) at which the gain has fallen 1 dB below its low-power value: the\n"
    append t "   input P1dB. The input tap reads the port voltage, the incident wave times (1 + S11): the gain read is\n"
    append t "   S21 / |1 + S11|, so a poor input match shows as a gain error (column 20 log abs(1 + S11) below).\n\n"
    append t [ds_volt_table $amp] [ds_gain_example $dir $amp] [ds_comp_table $dir]
    return $t
}

# ds_gain_example: the worked example (typical gain point read through the
# 27 C table) and the gain bench per corner.
proc dr::tap::ds_gain_example {dir amp} {
    set g [dr::bench::read_dat $dir gain]
    set n [dr::bench::typical_name]
    lassign [dict get $g change $n] c1 c2
    set tab [dict get $amp curve $n]
    set a1 [invert $tab $c1]; set a2 [invert $tab $c2]
    set r0 [dr::cond::get source_ohm]
    set pw [lmap a [list $a1 $a2] {format %.2f [expr {10.0 * log10($a * $a / (2.0 * $r0) / 1e-3)}]}]
    set t "Worked example (typical corner, gain bench, [dict get $::dr::tap::lna gain_pav_dbm] dBm available at the input): the input tap changes by\n"
    append t "[dr::ds::sig4 [expr {$c1 * 1e3}]] mV, the output tap by [dr::ds::sig4 [expr {$c2 * 1e3}]] mV. The 27 C column puts them at\n"
    append t "[dr::ds::sig4 $a1] V pk ([lindex $pw 0] dBm) and [dr::ds::sig4 $a2] V pk ([lindex $pw 1] dBm): gain\n"
    append t "[format %.2f [dr::bench::db20 [expr {$a2 / $a1}]]] dB; the LNA's S21 (taps on) is [format %.2f [dict get $g gain_ac $n]] dB.\n\n"
    append t "Gain read from the two taps at every bench corner, both readings through the one typical (27 C) transfer\n"
    append t "curve, as a user who does not know the corner reads them (the spec rows). The error against S21 is the sum of\n"
    append t "three parts: the input match (20 log abs(1 + S11): the taps read port voltages), the transient's own accuracy\n"
    append t "(its fundamental voltage gain against .ac's, v(out)/v(in): trapezoidal steps detune the LNA's LC tanks\n"
    append t "slightly; the full form halves the step) and the taps read through the 27 C curve against the transient's\n"
    append t "fundamental voltage gain (the corner's departure from that curve is in this part). The full form also reads\n"
    append t "each corner through its own curve (last error column; '-' where the form runs the curve at typical only).\n\n"
    append t [dr::ds::row {Corner {S21 [dB]} {Read, 27 C curve [dB]} {Error, 27 C curve [dB]} {20 log abs(1 + S11) [dB]} {Transient against .ac [dB]} {Taps against transient [dB]} {Error, own curve [dB]} {Input tap change [mV]} {Output tap change [mV]}}]
    append t [dr::ds::row {--- --- --- --- --- --- --- --- --- ---}]
    dict for {k c} [dict get $g corners] {
        lassign [dict get $g change $k] x1 x2
        set e [dict get $g gain_extracted $k]
        set gl [dict get $g gain_large $k]
        set tran [format %.3f [expr {$gl - [dict get $g gain_ac $k] + [dict get $g match $k]}]]
        set taps [expr {$e eq "none" ? "-" : [format %.3f [expr {$e - $gl}]]}]
        set own [expr {[dict exists $g gain_err_own $k] ? [format %.3f [dict get $g gain_err_own $k]] : "-"}]
        append t [dr::ds::row [list $k [format %.2f [dict get $g gain_ac $k]] \
            [expr {$e eq "none" ? "none" : [format %.2f $e]}] [format %.3f [dict get $g gain_err $k]] \
            [format %.3f [dict get $g match $k]] $tran $taps $own \
            [dr::ds::sig4 [expr {$x1 * 1e3}]] [dr::ds::sig4 [expr {$x2 * 1e3}]]]]
    }
    return "$t\n"
}

# ds_comp_table: the compression bench: P1dB read against true per corner,
# and the points of the typical corner.
proc dr::tap::ds_comp_table {dir} {
    set c [dr::bench::read_dat $dir compression]
    set t "Input P1dB read from the two taps against the true one (the LNA's fundamental output against the available power):\n\n"
    append t [dr::ds::row {Corner {True input P1dB [dBm]} {Read from the taps [dBm]} {Error [dB]} Settled}] [dr::ds::row {--- --- --- --- ---}]
    dict for {n cd} [dict get $c corners] {
        set f [lmap k {p1db_true p1db_tap} {expr {[string is double -strict [dict get $c $k $n]] ? [format %.2f [dict get $c $k $n]] : "not in sweep"}}]
        append t [dr::ds::row [list $n {*}$f [format %.2f [dict get $c p1db_err $n]] [expr {[dict get $c settled_ok $n] ? "yes" : "no"}]]]
    }
    set n [lindex [dict keys [dict get $c corners]] 0]
    append t "\nThe sweep at $n:\n\n"
    append t [dr::ds::row {{Available power [dBm]} {Input power read [dBm]} {Gain read [dB]} {True gain [dB]}}] [dr::ds::row {--- --- --- ---}]
    foreach p [dict get $c points $n] {
        append t [dr::ds::row [lmap x [lrange $p 0 3] {format %.2f $x}]]
    }
    return "$t\n"
}

# envelope: {x typ lo hi} of the curves CURVES (corner -> {x y} pairs) at the
# abscissas of the typical curve that every corner has; values scaled by K.
proc dr::tap::envelope {curves k} {
    set typ [dict get $curves [dr::bench::typical_name]]
    set xs {}; set ty {}; set lo {}; set hi {}
    foreach p [lsort -real -index 0 $typ] {
        lassign $p x y
        set ys {}
        dict for {c cv} $curves {
            set q [lsearch -inline -real -index 0 $cv $x]
            if {$q ne ""} {lappend ys [expr {[lindex $q 1] * $k}]}
        }
        if {[llength $ys] < [dict size $curves] || [expr {$y * $k}] <= 0 || [tcl::mathfunc::min {*}$ys] <= 0} continue
        lappend xs $x; lappend ty [expr {$y * $k}]
        lappend lo [tcl::mathfunc::min {*}$ys]; lappend hi [tcl::mathfunc::max {*}$ys]
    }
    return [list $xs $ty $lo $hi]
}

# plots: the tap's plots {name spec ...}: transfer curve with the corner
# envelope, flatness, settling, pedestal over temperature, mismatch histogram.
proc dr::tap::plots {d dir} {
    set v [dict get $d name]
    set amp [dr::bench::read_dat $dir amplitude]
    lassign [envelope [dict get $amp curve] 1e3] xs ty lo hi
    set p [list amplitude [obj title [str "$v: output change against RF amplitude at 2.4 GHz"] \
        x [axis "RF amplitude at the source" "V peak" 1] y [axis "output change" "mV" 1] kind [str line] \
        series [arr [list [obj name [str "typical (tt, 27 C)"] style [str "o-"] x [nums $xs] y [nums $ty] lo [nums $lo] hi [nums $hi]]]] \
        hlines [arr [list [obj y [num 5] label [str "5 mV (50 mV row, typical)"]]]] \
        note [str "shaded: envelope over the bench corners ([dict size [dict get $amp curve]] corners; [dr::io::rel $dir])"]]]
    lappend p {*}[plot_flatness $v $dir] {*}[plot_settling $v $dir] {*}[plot_pedestal $v $amp] {*}[plot_mc $v $dir] \
        {*}[plot_compression $v $dir] {*}[plot_bodymode $v $dir]
    return $p
}

# plot_flatness: output change relative to 2.4 GHz over frequency, per corner.
proc dr::tap::plot_flatness {v dir} {
    set dat [dr::bench::read_dat $dir flatness]
    set ser {}
    dict for {c rel} [dict get $dat rel_db] {
        if {![llength $rel]} continue
        lappend ser [obj name [str $c] style [str "o-"] x [nums [lmap p $rel {lindex $p 0}]] y [nums [lmap p $rel {lindex $p 1}]]]
    }
    return [list flatness [obj title [str "$v: output change against frequency, relative to 2.4 GHz"] \
        x [axis "RF frequency" "Hz" 1] y [axis "change relative to 2.4 GHz" "dB"] kind [str line] series [arr $ser] \
        hlines [arr [list [obj y [num 1] label [str "+1 dB"]] [obj y [num -1] label [str "-1 dB"]]]]]]
}

# plot_settling: the period-averaged output after the RF step, per corner.
proc dr::tap::plot_settling {v dir} {
    set dat [dr::bench::read_dat $dir settling]
    set ser {}
    dict for {c tr} [dict get $dat trace] {
        set ped [dict get $dat ped $c]
        lappend ser [obj name [str $c] style [str "-"] x [nums [lmap p $tr {expr {[lindex $p 0] * 1e6}}]] \
            y [nums [lmap p $tr {expr {([lindex $p 1] - $ped) * 1e3}}]]]
    }
    return [list settling [obj title [str "$v: output change after a 50 mV RF step"] \
        x [axis "time" "us"] y [axis "output change (period average)" "mV"] kind [str line] series [arr $ser]]]
}

# plot_pedestal: the zero-RF output against temperature per corner set.
proc dr::tap::plot_pedestal {v amp} {
    set pts {}
    dict for {c p} [dict get $amp ped] {lappend pts [list [dict get $amp corners $c temp] [expr {max($p * 1e3, 1e-6)}] $c]}
    set pts [lsort -real -index 0 $pts]
    return [list pedestal [obj title [str "$v: pedestal (zero-RF output) against temperature"] \
        x [axis "temperature" "C"] y [axis "pedestal" "mV" 1] kind [str line] \
        series [arr [list [obj name [str "[llength $pts] bench corners"] style [str "o"] \
            x [nums [lmap p $pts {lindex $p 0}]] y [nums [lmap p $pts {lindex $p 1}]]]]] \
        note [str "corners: [join [lmap p $pts {lindex $p 2}] {, }]"]]]
}

# plot_compression: the LNA's gain against input power, read from the two
# taps and true (fundamental), per compression corner.
proc dr::tap::plot_compression {v dir} {
    set c [dr::bench::read_dat $dir compression]
    set ser {}
    dict for {n pts} [dict get $c points] {
        set ok [lmap p $pts {expr {[lindex $p 1] > -900 ? $p : [continue]}}]
        lappend ser [obj name [str "$n: true (fundamental, available power)"] style [str "o-"] \
            x [nums [lmap p $pts {lindex $p 0}]] y [nums [lmap p $pts {lindex $p 3}]]]
        lappend ser [obj name [str "$n: read from the taps (input tap's power)"] style [str "s--"] \
            x [nums [lmap p $ok {lindex $p 1}]] y [nums [lmap p $ok {lindex $p 2}]]]
    }
    return [list compression [obj title [str "$v: LNA gain against input power, read from two taps and true"] \
        x [axis "input power" "dBm"] y [axis "gain" "dB"] kind [str line] series [arr $ser] \
        note [str "input P1dB: where the gain has fallen 1 dB below its low-power value ([dr::io::rel $dir])"]]]
}

# plot_mc: histogram of the tap-to-tap offset of the output change.
proc dr::tap::plot_mc {v dir} {
    set dat [dr::bench::read_dat $dir mc]
    set c [lindex [dict keys [dict get $dat offset_v]] 0]
    set offs [lmap x [dict get $dat offset_v $c] {expr {$x * 1e3}}]
    return [list mc [obj title [str "$v: tap-to-tap offset of the output change at 50 mV peak"] \
        x [axis "offset" "mV"] y [axis "samples" "count"] kind [str hist] \
        series [arr [list [obj name [str "[llength $offs] samples, seed [dr::cond::get mc_seed]"] values [nums $offs]]]]]]
}
