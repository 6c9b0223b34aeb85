# bench.tcl -- the tap's benches for lib/bench.tcl: deck writers (templates
# benches/tap_tb_<bench>.spice) and the parsers that turn what the decks
# print into the .dat dicts.  .dat layout (SI units): figure -> corner ->
# value, "ped" (zero-RF output) per corner, "corners" (corner -> dict).
# Settled levels: every transient reports window averages of v(out) ending at
# T/3, 2T/3 and T; the settled level is their Aitken extrapolation
# (dr::bench::settled, exact for the single slow exponential that remains).

namespace eval dr::tap {
    # order: longest decks first
    variable benches {mc settling compression gain amplitude flatness loading replica bodymode}
    # ppp: time steps per RF period (not an integer: a step locked to the RF
    # phase samples the conduction peaks at the same phases every period and
    # biases the rectified level, -13 % at 50 mV with exactly 10); tstop:
    # transient length (s); nwin: window length in RF periods; settle_t:
    # settling transient length (s); mc: the Monte Carlo count (lib/cond.tcl);
    # curve_rel: the gain bench's transfer-curve points relative to each
    # tap's amplitude; own_curves: 1 to run that curve at every gain corner
    # (the datasheet's own-curve columns; the rows read the typical curve
    # only); lna_tstop: transient length of the decks on the LNA
    # (gain, compression) and of their curves; lna_p1_corners, comp_corners:
    # the corners of the LNA's own P1dB sweep and of the compression bench
    # (typical|sweep|all, lna.tcl picked); comp_pav: the compression sweep
    # (dBm available), comp_curve: its transfer-curve amplitudes (V);
    # heavy_amps: the amplitudes of the heavy-load curve (V); mc_ped: the
    # Monte Carlo states of the replica's zero-RF residual (an operating
    # point each, so many more than the transient mc).
    variable forms {
        short {ppp 10.37 tstop 1.5e-6 nwin 24 settle_t 4e-6 mc mc_short
               amp_tt {0.02 0.035 0.05 0.1 0.3 0.5 0.7 0.9 1.0}
               amp_corner {0.02 0.05 0.1 0.3 1.0}
               freqs {1e9 2.4e9 6e9}
               curve_rel {0.8 1.25} own_curves 0
               lna_tstop 1e-6 lna_p1_corners typical
               comp_pav {-27 -16 -14} comp_corners sweep
               comp_curve {0.01 0.018 0.032 0.056 0.1 0.18 0.32 0.56}
               heavy_amps {0.02 0.05 0.3} mc_ped 30}
        full  {ppp 20.73 tstop 3e-6 nwin 24 settle_t 6e-6 mc mc_full mc_ped 100
               amp_tt {0.02 0.025 0.03 0.035 0.04 0.045 0.05 0.06 0.07 0.08 0.1 0.12
                       0.15 0.2 0.25 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
               amp_corner {0.02 0.05 0.1 0.3 0.5 0.7 0.9 1.0}
               freqs {1e9 1.5e9 2e9 2.4e9 3e9 3.5e9 4e9 4.5e9 5e9 5.5e9 6e9}
               curve_rel {0.7 0.85 1.0 1.2 1.4} own_curves 1
               lna_tstop 1.5e-6 lna_p1_corners all
               comp_pav {-30 -21 -18 -17 -16 -15 -14 -12} comp_corners sweep
               comp_curve {0.008 0.011 0.016 0.022 0.032 0.045 0.063 0.09 0.13 0.18 0.25 0.35 0.5 0.7}
               heavy_amps {0.02 0.035 0.05 0.1 0.3 0.5 0.7 1.0}}
    }
}

# short_extra: per bench, the corners the short form runs beside typical
# and the two stacked extremes (ss/wcs/-10 %/-40 C, ff/bcs/+10 %/85 C), each
# {mos cap res vrel temp}: the corners at which the full form finds a row's
# worst value (make characterize; docs/full/tap1_fwd.res, tap2_fwd.res), so
# that the short form's worst corner is the full form's:
#   gain         the process extremes at 27 C; mos_ss with the bias at +10 %
#                (tap1_fwd gain_err, 0.89 dB) and at -10 % (tap2_fwd, 0.76
#                dB), mos_ss at -40 C (gain_err_temp)
#   amplitude    mos_ss at -40 C (tap2_fwd vout_large, 1.31 V: the
#                multi-stage output at 1 V peak)
#   loading      the largest input capacitance (hot fast junctions with the
#                thick-side MIM)
#   settling     mos_ss/wcs with the bias at -10 % at 27 C (tap1_fwd 1.81
#                us), where the junctions are not yet cold enough to stop
#                conducting but the bias is weakest; mos_ss at -40 C with the
#                bias nominal (tap1_fwd 4.86 us: a larger change on the same
#                slow pole) and mos_tt at -40 C (tap2_fwd 4.35 us: at mos_ss
#                the cold output is so small that it reaches 90 % of it
#                sooner); the replica's reading has its own settling row
#   flatness     mos_ss at -40 C
#   compression  mos_tt at -40 C (p1db_err)
namespace eval dr::tap {
    variable short_extra {
        gain        {{mos_ss cap_wcs res_wcs 0.9 27} {mos_ff cap_bcs res_bcs 1.1 27}
                     {mos_ss cap_typ res_typ 1.1 27} {mos_ss cap_typ res_typ 0.9 27}
                     {mos_ss cap_typ res_typ 1.0 -40}}
        amplitude   {{mos_ss cap_typ res_typ 1.0 -40}}
        loading     {{mos_ff cap_wcs res_wcs 1.1 85}}
        settling    {{mos_ss cap_wcs res_wcs 0.9 27} {mos_ss cap_typ res_typ 1.0 -40}
                     {mos_tt cap_typ res_typ 1.0 -40}}
        replica     {{mos_ss cap_wcs res_wcs 0.9 27} {mos_ss cap_typ res_typ 1.0 -40}
                     {mos_tt cap_typ res_typ 1.0 -40}}
        flatness    {{mos_ss cap_typ res_typ 1.0 -40}}
        compression {{mos_tt cap_typ res_typ 1.0 -40}}
    }
    # the gate-biased doubler's own worst corners in its full form
    # (docs/full/tap1_gate.res): the gain error at tt with the thick-side
    # MIM, 27 C (0.32 dB), and the P1dB error at ss, 27 C (0.43 dB)
    variable short_extra_gate {
        gain        {{mos_tt cap_wcs res_typ 1.0 27}}
        compression {{mos_ss cap_typ res_typ 1.0 27}}
    }
}

# corners: the corner list of FORM for BENCH.  Short form: typical, the two
# stacked extremes and the bench's short_extra.  Full form: every MOS corner
# at every temperature, body bias +-10 % at 27 C, cap and res corners at
# tt/27 C, and every short-form corner.  D (optional): the variant, whose
# mode may add corners (short_extra_gate).
proc dr::tap::corners {form bench {d {}}} {
    variable short_extra; variable short_extra_gate
    set typ $::dr::bench::typical
    if {$bench eq "mc"} {return [list $typ]}
    if {$form eq "short"} {
        set l [list $typ [dr::bench::corner mos_ss cap_wcs res_wcs 0.9 -40] [dr::bench::corner mos_ff cap_bcs res_bcs 1.1 85]]
        set extra [expr {[dict exists $short_extra $bench] ? [dict get $short_extra $bench] : {}}]
        if {[dict size $d] && [gated $d] && [dict exists $short_extra_gate $bench]} {
            lappend extra {*}[dict get $short_extra_gate $bench]
        }
        foreach c $extra {lappend l [dr::bench::corner {*}$c]}
        return $l
    }
    set l [list $typ]
    foreach m [dr::cond::get mos_corners] {
        foreach t [dr::cond::get temps_c] {
            if {$m ne "mos_tt" || $t != 27} {lappend l [dr::bench::corner $m cap_typ res_typ 1.0 $t]}
        }
        foreach r [dr::cond::get vbody_rel] {
            if {$r != 1.0} {lappend l [dr::bench::corner $m cap_typ res_typ $r 27]}
        }
    }
    foreach c [dr::cond::get cap_corners] {
        if {$c ne "cap_typ"} {lappend l [dr::bench::corner mos_tt $c res_typ 1.0 27]}
    }
    if {$bench in {gain loading}} {
        foreach r [dr::cond::get res_corners] {
            if {$r ne "res_typ"} {lappend l [dr::bench::corner mos_tt cap_typ $r 1.0 27]}
        }
    }
    return [dr::bench::with_corners $l [corners short $bench $d]]
}

# instances_in: template text TPL with the fields of EXTRA that hold cell
# instances (lines with @BODYPIN@, such as the LNA benches' TAPS) filled in,
# so that body_map gives each of them its body nodes.
proc dr::tap::instances_in {tpl extra} {
    dict for {k v} $extra {
        if {[string first @BODYPIN@ $v] >= 0} {set tpl [string map [list @$k@ $v] $tpl]}
    }
    return $tpl
}

# body_map: {TEXT FIELDS} of template text TPL at corner C: every instance
# line with @BODYPIN@ gets body nodes of its own, one per body pin of the
# cell (the first instance's first one is vb, which the decks print), each
# with its own source (dr::tap::body_source): two taps never share a
# current-fed p-well node.  FIELDS holds @BODYSRC@ (the sources; vb held at
# 0 V for a tied cell) and @BODYPIN@ (empty, for comment lines).
proc dr::tap::body_map {ctx c tpl} {
    set d [dict get $ctx d]
    set pins [body_pins $d]
    set out {}; set srcs {}; set k 0
    foreach line [split $tpl \n] {
        if {![string match {\**} $line] && [string first @BODYPIN@ $line] >= 0} {
            incr k
            set nodes {}
            foreach p $pins {
                set n [expr {$k == 1 && $p eq [lindex $pins 0] ? "vb" : "vb${k}_$p"}]
                lappend nodes $n
                lappend srcs [body_source $d $n [dict get $c vrel] $p]
            }
            set line [string map [list @BODYPIN@ [join $nodes]] $line]
        }
        lappend out $line
    }
    if {![llength $srcs]} {lappend srcs [body_source $d vb 1.0]}
    return [list [join $out \n] [dict create BODYSRC [join $srcs \n] BODYPIN ""]]
}

# common_map: the @KEY@ values shared by every tap deck at corner C.
proc dr::tap::common_map {ctx c} {
    set vrel [dict get $c vrel]
    set vdd [expr {1.2 * $vrel}]
    return [dict create \
        CELL [dict get $ctx cell] \
        F0 [dr::cond::get f0_hz] RSRC [dr::cond::get source_ohm] \
        PADR [dict get $::dr::tap::cond pad_r_ohm] PADC [dict get $::dr::tap::cond pad_c_f] \
        AREF [dict get $::dr::tap::cond amp_ref_v] PPP [dict get $ctx F ppp] \
        VDD $vdd]
}

# single_context: CTX whose decks see the first tap of a cell with more
# than one (a pair, a replica tap) as a single tap (pins rf out gnd and the
# cell's body pins, wrap_context); a single tap, or a context already
# wrapped, passes.
proc dr::tap::single_context {ctx} {
    set pins [dr::pins::table [dict get $ctx d]]
    set names [lmap p $pins {lindex $p 0}]
    if {[dict exists $ctx whole_cell] || $names in {{rf out gnd} {rf out gnd vbody}}} {return $ctx}
    set rf [lindex [lsearch -inline -index 1 $pins input] 0]
    set out [lindex [lsearch -inline -index 1 $pins output] 0]
    return [wrap_context $ctx half [list $rf rf $out out]]
}

# wrap_context: CTX whose decks call the wrapper <cell>_TAG (pins: the
# nodes of EXPOSE, a {pin node ...} list, then gnd and every body pin of
# the cell, so each keeps its own bias source) around the cell:
# every other input on the 50 ohm source resistance to gnd, every other
# output on the pad load, so the other taps stay in every bench (their
# coupling and their share of the body current).  Writes OUT/TAG.spice.
proc dr::tap::wrap_context {ctx tag expose} {
    set pins [dr::pins::table [dict get $ctx d]]
    set nodes {}; set loads ""
    foreach p $pins {
        lassign $p name dir
        lappend nodes [expr {[dict exists $expose $name] ? [dict get $expose $name] : $name}]
        if {[dict exists $expose $name] || $name eq "gnd" || $name in [body_pins [dict get $ctx d]]} continue
        if {$dir eq "input"} {
            append loads "Rs_$name $name gnd [dr::cond::get source_ohm]\n"
        } else {
            append loads "Rp_$name $name gnd [dict get $::dr::tap::cond pad_r_ohm]\nCp_$name $name gnd [dict get $::dr::tap::cond pad_c_f]\n"
        }
    }
    set cell [dict get $ctx cell]
    set t "* bench wrapper: $cell seen through [join [dict values $expose]] (blocks/tap/benches/bench.tcl)\n"
    append t ".include [dict get $ctx net]\n.subckt ${cell}_$tag [dict values $expose] gnd [body_pins [dict get $ctx d]]\n"
    append t "Xcell $nodes $cell\n$loads.ends ${cell}_$tag\n"
    set path [file join [dict get $ctx out] $tag.spice]
    dr::io::write_atomic $path $t
    return [dict merge $ctx [dict create net $path cell ${cell}_$tag whole_cell $cell whole_net [dict get $ctx net]]]
}

# deck: writes deck NAME_<corner> of template TPL at corner C with the
# extra fields EXTRA, on the cell as a single tap (single_context); returns
# {path corner}.
proc dr::tap::deck {ctx name tpl c extra {mm 0}} {
    return [cell_deck [single_context $ctx] $name $tpl $c $extra $mm]
}

# cell_deck: deck writes it, on the cell of CTX as it is.
proc dr::tap::cell_deck {ctx name tpl c extra {mm 0}} {
    lassign [body_map $ctx $c [instances_in [dr::bench::template tap $tpl] $extra]] tt bmap
    set map [dict merge [common_map $ctx $c] $bmap [dict create HEADER [dr::bench::header $c [dict get $ctx net] $mm]] $extra]
    set text [dr::bench::fill $tt $map]
    return [list [dr::bench::write_deck [dict get $ctx out] ${name}_[dr::bench::corner_name $c] $text] $c]
}

# tran_windows: TSTOP and the averaging windows of the form at f0.
proc dr::tap::tran_windows {ctx} {
    set F [dict get $ctx F]
    return [dict merge [dict create TSTOP [dict get $F tstop]] \
        [dr::bench::windows [dict get $F tstop] [dr::cond::get f0_hz] [dict get $F nwin]]]
}

# curve_rows: the rows that read the whole transfer curve: its
# monotonicity, and the local slope at the reference amplitude that turns a
# tap-to-tap mismatch into dB (mismatch_db: the gain error, a pair's offset).
namespace eval dr::tap {variable curve_rows {mono gain_err offset}}

# decks_amplitude: the transfer curve at every corner of the form, and the
# heavy-load curve at typical (a datasheet table: left out of a run of
# named rows).
proc dr::tap::decks_amplitude {ctx} {
    set form [dict get $ctx form]
    set r {}
    foreach c [corners $form amplitude [dict get $ctx d]] {
        set extra [dict merge [tran_windows $ctx] [dict create AMPS [amplitude_points $ctx $c]]]
        lappend r [deck $ctx amplitude tap_tb_amplitude.spice $c $extra]
    }
    if {[dr::bench::wanted $ctx ""]} {lappend r [deck_heavy $ctx [lindex [corners $form amplitude [dict get $ctx d]] 0]]}
    return $r
}

# amplitude_points: the amplitudes of the transfer curve at corner C: the
# form's list (amp_tt at typical, amp_corner elsewhere) with the reference
# and the large amplitude, and the spec sweep at typical (at every corner
# in the full form).  A run of named rows sweeps only what they read: the
# reference amplitude (vout50, and the zero-RF body pin of vbody_pin), the
# large one (vout_large), the whole curve (curve_rows).
proc dr::tap::amplitude_points {ctx c} {
    variable curve_rows
    set F [dict get $ctx F]; set K $::dr::tap::cond
    set ref [dict get $K amp_ref_v]; set large [dict get $K amp_large_v]
    if {![dr::bench::wanted $ctx {*}$curve_rows]} {
        set amps [list $ref]
        if {[dr::bench::wanted $ctx vout_large]} {lappend amps $large}
        return [lsort -real -unique $amps]
    }
    set typ [dr::bench::is_typical [dr::bench::corner_name $c]]
    set amps [concat [dict get $F [expr {$typ ? "amp_tt" : "amp_corner"}]] $ref $large]
    if {[dict get $ctx form] eq "full" || $typ} {lappend amps {*}[dict get $K amp_sweep]}
    return [lsort -real -unique $amps]
}

# deck_heavy: the transfer curve at corner C into the second, heavier
# voltmeter load (lna.tcl: heavy_r_ohm || heavy_c_f) at the form's
# heavy_amps, with a transient long enough for its slower settling; the
# parser forms the tap's output resistance from the two loads.
proc dr::tap::deck_heavy {ctx c} {
    set L $::dr::tap::lna
    set t [dict get $L heavy_tstop_s]
    set extra [dict merge [dict create TSTOP $t AMPS [dict get $ctx F heavy_amps] \
        PADR [dict get $L heavy_r_ohm] PADC [dict get $L heavy_c_f]] \
        [dr::bench::windows $t [dr::cond::get f0_hz] [dict get $ctx F nwin]]]
    return [deck $ctx amplitude_heavy tap_tb_amplitude.spice $c $extra]
}

# decks_flatness: the output change over frequency at the reference amplitude
# (windows sized for the lowest frequency: whole periods at every f).
proc dr::tap::decks_flatness {ctx} {
    set F [dict get $ctx F]
    set freqs [lsort -real -unique [concat [dict get $F freqs] [dr::cond::get f0_hz]]]
    set r {}
    foreach c [corners [dict get $ctx form] flatness [dict get $ctx d]] {
        set extra [dict merge [dr::bench::windows [dict get $F tstop] 1e8 [expr {[dict get $F nwin] / 24.0}]] \
            [dict create FREQS $freqs TSTOP [dict get $F tstop]]]
        lappend r [deck $ctx flatness tap_tb_flatness.spice $c $extra]
    }
    return $r
}

# decks_settling: the RF step response into the pad load.
proc dr::tap::decks_settling {ctx} {
    set t [dict get $ctx F settle_t]
    set r {}
    foreach c [corners [dict get $ctx form] settling [dict get $ctx d]] {
        set extra [dict merge [dr::bench::windows $t [dr::cond::get f0_hz] [dict get $ctx F nwin]] \
            [dict create TSTOP $t WAVE settling_[dr::bench::corner_name $c].wave]]
        lappend r [deck $ctx settling tap_tb_settling.spice $c $extra]
    }
    return $r
}

# decks_loading: the LNA's S21, S11 and NF with both taps on and without,
# the tap's input admittance, and the LNA's own input P1dB (no taps, a
# datasheet figure) at the corners the form's lna_p1_corners names.
proc dr::tap::decks_loading {ctx} {
    set r {}
    set p1 [expr {[dr::bench::wanted $ctx ""] ? [picked $ctx loading lna_p1_corners] : {}}]
    foreach c [corners [dict get $ctx form] loading [dict get $ctx d]] {
        lappend r [deck $ctx loading tap_tb_loading.spice $c [lna_map $ctx $c]]
        if {$c in $p1} {lappend r [deck $ctx lna tap_tb_lna.spice $c [lna_p1_extra $ctx $c]]}
    }
    return $r
}

# decks_mc: the tap-to-tap offset of two instances, fixed-seed Monte Carlo
# with the kit mismatch sections (the pair circuit is re-sourced per state).
proc dr::tap::decks_mc {ctx} {
    set c [lindex [corners [dict get $ctx form] mc [dict get $ctx d]] 0]
    set pair [lindex [deck $ctx mc_pair tap_tb_mc_pair.spice $c [tran_windows $ctx] 1] 0]
    set seeds {}
    for {set i 1} {$i <= [dr::cond::get [dict get $ctx F mc]]} {incr i} {
        lappend seeds [expr {[dr::cond::get mc_seed] + $i}]
    }
    set extra [dict merge [tran_windows $ctx] [dict create PAIRCKT [file tail $pair] SEEDS $seeds]]
    return [list [deck $ctx mc tap_tb_mc.spice $c $extra 1]]
}

# decks_gain: two taps at the LNA's input and output, and the detector's
# transfer curve (rf-node amplitude) at points around both taps'
# amplitudes: at typical, the one curve a user has, and with the form's
# own_curves at every corner as well (the datasheet's own-curve columns).
proc dr::tap::decks_gain {ctx} {
    set r {}
    set own [expr {[dict get $ctx F own_curves] && [dr::bench::wanted $ctx ""]}]
    foreach c [corners [dict get $ctx form] gain [dict get $ctx d]] {
        set extra [dict merge [lna_map $ctx $c] [lna_windows $ctx] [gain_source]]
        lappend r [deck $ctx gain tap_tb_gain.spice $c $extra]
        if {$own || [dr::bench::is_typical [dr::bench::corner_name $c]]} {
            lappend r [deck $ctx gaincurve tap_tb_amplitude.spice $c [dict merge $extra [dict create AMPS [gain_curve_amps $ctx]]]]
        }
    }
    return $r
}

# decks_compression: the two taps on the LNA over a sweep of input power
# (form knob comp_pav, dBm available) and the detector's transfer curve at
# the same corner over the amplitudes both taps see (comp_curve).
proc dr::tap::decks_compression {ctx} {
    set F [dict get $ctx F]
    set vs [lmap p [dict get $F comp_pav] {vsrc_of $p}]
    set r {}
    foreach c [picked $ctx compression comp_corners] {
        set extra [dict merge [lna_map $ctx $c] [lna_windows $ctx] [dict create VSRC $vs]]
        lappend r [deck $ctx comp tap_tb_compression.spice $c $extra]
        lappend r [deck $ctx compcurve tap_tb_amplitude.spice $c [dict merge $extra [dict create AMPS [dict get $F comp_curve]]]]
    }
    return $r
}

source [file join [dr::kind::dir tap] benches lna.tcl]
source [file join [dr::kind::dir tap] benches parse.tcl]
source [file join [dr::kind::dir tap] benches replica.tcl]
source [file join [dr::kind::dir tap] benches bodymode.tcl]
