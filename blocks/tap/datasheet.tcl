# datasheet.tcl -- the tap's own datasheet sections and plots (hooks of
# lib/datasheet.tcl and lib/plots.tcl), from the bench results in DIR.

namespace eval dr::tap {
    namespace path ::dr::json
}
source [file join [dr::kind::dir tap] datasheet_bias.tcl]

# datasheet_sections: the tap's sections, in page order.
proc dr::tap::datasheet_sections {d dir} {
    return [list [ds_caps $d] [ds_reading $d $dir] [ds_pedestal $dir] [ds_body $d $dir] [ds_replica $d $dir] \
        [ds_gain_four $d $dir] [ds_mc $dir]]
}

# ds_caps: the drawn capacitors (plate and value at the three MIM corners).
proc dr::tap::ds_caps {d} {
    set t "## Capacitors as drawn\n\nValue from the kit's cmim model (area and perimeter terms) at each MIM corner.\n\n"
    append t [dr::ds::row {Cap Plate {cap_typ [fF]} {cap_bcs [fF]} {cap_wcs [fF]} Asked}] [dr::ds::row {--- --- --- --- --- ---}]
    foreach c {c1 c2} {
        set w [dict get $d ${c}_w]; set l [dict get $d ${c}_l]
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
        {*}[plot_bodymode $v $dir]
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
        series [arr [list [obj name [str "bench corners ([join [lmap p $pts {lindex $p 2}] {, }])"] style [str "o"] \
            x [nums [lmap p $pts {lindex $p 0}]] y [nums [lmap p $pts {lindex $p 1}]]]]]]]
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
