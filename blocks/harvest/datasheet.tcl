# datasheet.tcl -- the harvester's own datasheet sections and plots (hooks of
# lib/datasheet.tcl and lib/plots.tcl), from the load bench in DIR.

dr::kind::source_part tap datasheet.tcl

namespace eval dr::harvest {
    namespace path ::dr::json
}

# datasheet_sections: the harvester's sections, in page order.
proc dr::harvest::datasheet_sections {d dir} {
    set dat [dr::bench::read_dat $dir load]
    return [list [dr::tap::ds_caps $d] [ds_stated $dat] [ds_sweep $dat]]
}

# ds_stated: the stated point per corner.
proc dr::harvest::ds_stated {dat} {
    set k [conds]
    set t "## The stated point per corner\n\n[dict get $k p_stated_dbm] dBm absorbed at 2.4 GHz (a 50-ohm source behind a lossless conjugate match\n"
    append t "delivers its available power) into [expr {[dict get $k load_ohm] / 1e6}] Mohm. Zin (series) is for the user's match.\n\n"
    append t [dr::ds::row {Corner {Source amplitude [V pk]} {Vout [V]} {Voc [V]} {PCE [%]} {Ripple [mV pp]} {Settling [us]} {Zin [ohm]} {Cin [fF]}}]
    append t [dr::ds::row {--- --- --- --- --- --- --- --- ---}]
    dict for {n -} [dict get $dat corners] {
        if {![dict exists $dat voc $n]} continue
        set z "[format %.1f [dict get $dat zre $n]] [format %+.0f [dict get $dat zim $n]]j"
        append t [dr::ds::row [list $n [format %.3f [dict get $dat amp $n]] [format %.3f [dict get $dat vout $n]] \
            [format %.3f [dict get $dat voc $n]] [format %.1f [dict get $dat pce $n]] [format %.1f [expr {[dict get $dat ripple $n] * 1e3}]] \
            [format %.3f [expr {[dict get $dat settle $n] * 1e6}]] $z [format %.2f [expr {[dict get $dat cin $n] * 1e15}]]]]
    }
    return "$t\n"
}

# ds_sweep: the typical sweep of every load case.
proc dr::harvest::ds_sweep {dat} {
    set typ [dr::bench::typical_name]
    set t "## Output against absorbed input power (typical)\n\n"
    append t [dr::ds::row {Case {Load [ohm]} {f [GHz]} {Amplitude [V pk]} {Absorbed [dBm]} {Vout [V]} {PCE [%]} {Ripple [mV pp]}}]
    append t [dr::ds::row {--- --- --- --- --- --- --- ---}]
    foreach c [cases $::dr::bench::typical] {
        lassign $c name rl f
        foreach p [dict get $dat sweep $typ $name] {
            set pw [dict get $p p]
            set pd [expr {$pw > 0 ? [format %.2f [expr {10 * log10($pw / 1e-3)}]] : "-"}]
            set pce [expr {$pw > 0 ? [format %.1f [expr {100 * [dict get $p v] ** 2 / $rl / $pw}]] : "-"}]
            append t [dr::ds::row [list $name [format %g $rl] [format %g [expr {$f / 1e9}]] [dict get $p a] $pd \
                [format %.3f [dict get $p v]] $pce [format %.1f [expr {[dict get $p rip] * 1e3}]]]]
        }
    }
    return "$t\n"
}

# power_series: {name x y} series of output against input power [dBm] of
# case CASE at every corner that has it: the power the cell absorbs with
# its stated load at the same drive (the stated input of every row; for no
# load the cell itself absorbs almost nothing).
proc dr::harvest::power_series {dat case} {
    set ser {}
    dict for {n cs} [dict get $dat sweep] {
        if {![dict exists $cs $case] || [string match *_mc* $n]} continue
        set st [dict get $cs stated]
        set pts [lsort -real -index 0 [lmap p [dict get $cs $case] {
            set pw [at $st a [dict get $p a] p]
            expr {$pw > 0 ? [list [expr {10 * log10($pw / 1e-3)}] [dict get $p v]] : [continue]}}]]
        lappend ser [obj name [str "$case, $n"] style [str "o-"] x [nums [lmap p $pts {lindex $p 0}]] y [nums [lmap p $pts {lindex $p 1}]]]
    }
    return $ser
}

# plots: output against absorbed power (stated load and no load), and the
# load line at the stated drive (typical).
proc dr::harvest::plots {d dir} {
    set v [dict get $d name]
    set dat [dr::bench::read_dat $dir load]
    set k [conds]
    set ser [concat [power_series $dat stated] [power_series $dat open]]
    set p [list power [obj title [str "$v: output (1 Mohm) and Voc (no load) against input power at 2.4 GHz"] \
        x [axis "input power (absorbed with 1 Mohm at the same drive)" "dBm"] y [axis "output" "V"] kind [str line] series [arr $ser] \
        hlines [arr [list [obj y [num [dict get $k vout_ref_v]] label [str "1 V"]]]] \
        note [str "stated point: [dict get $k p_stated_dbm] dBm; sweeps per corner ([dr::io::rel $dir])"]]]
    set typ [dr::bench::typical_name]
    set pts {}
    foreach {fig rl} [list voc [dict get $k open_ohm] vout [dict get $k load_ohm] vout_heavy [dict get $k heavy_ohm]] {
        set vo [dict get $dat $fig $typ]
        lappend pts [list [expr {$vo / $rl * 1e6}] $vo]
    }
    lappend p loadline [obj title [str "$v: load line at the stated drive (typical): no load, 1 Mohm, 100 kohm"] \
        x [axis "load current" "uA"] y [axis "output" "V"] kind [str line] \
        series [arr [list [obj name [str "typical (tt, 27 C)"] style [str "o-"] x [nums [lmap q $pts {lindex $q 0}]] y [nums [lmap q $pts {lindex $q 1}]]]]]]
    return $p
}
