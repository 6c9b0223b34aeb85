#!/usr/bin/env tclsh
# run_bench.tcl -- writes the concrete ngspice decks of the tap benches for one
# variant and one netlist view, runs them (parallel), parses the results and
# writes one Tcl dict per bench: build/<v>/<view>/<bench>.dat
#
#   tclsh benches/run_bench.tcl VARIANT sch|pex short|full ?BENCH ...?
#     sch : hand-written build/<v>/dr_<v>.spice
#     pex : extracted   build/<v>/dr_<v>.pex.spice (same .subckt name and pins)
#     BENCH: amplitude flatness settling loading mc gain (default: all)
#   env JOBS: parallel ngspice processes (default: nproc)
#   env DR_NETLIST: use this tap netlist instead (planted-fault runs)
#   env DR_OUT: write decks and .dat here instead of build/<v>/<view>
#
# .dat layout (SI units): figure -> corner -> value, plus "ped" (zero-RF
# output) per corner, "corners" (corner -> dict) and "form".
# Settled levels: every transient reports window averages of v(out) ending at
# T/3, 2T/3 and T; the settled level is their Aitken extrapolation (exact for
# the single slow exponential that remains after T/3; see docs/results).

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root spec spec.tcl]
source [file join $here bench_lib.tcl]

# ---- knobs of the two forms -------------------------------------------------
# ppp: time steps per RF period (not an integer: a step locked to the RF
# phase samples the conduction peaks at the same phases every period and
# biases the rectified level, -13 % at 50 mV with exactly 10); tstop: transient length (s); nwin: window
# length in RF periods; settle_t: settling transient length (s).
set forms {
    short {ppp 10.37 tstop 1.5e-6 nwin 24 settle_t 4e-6 mc mc_short
           amp_tt {0.02 0.035 0.05 0.1 0.3 0.5 0.7 0.9 1.0}
           amp_corner {0.02 0.05 0.1 0.3 1.0}
           freqs {1e9 2.4e9 6e9}
           curve_rel {0.8 1.0 1.3}}
    full  {ppp 20.73 tstop 3e-6 nwin 24 settle_t 6e-6 mc mc_full
           amp_tt {0.02 0.025 0.03 0.035 0.04 0.045 0.05 0.06 0.07 0.08 0.1 0.12
                   0.15 0.2 0.25 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
           amp_corner {0.02 0.05 0.1 0.3 0.5 0.7 0.9 1.0}
           freqs {1e9 1.5e9 2e9 2.4e9 3e9 3.5e9 4e9 4.5e9 5e9 5.5e9 6e9}
           curve_rel {0.6 0.8 1.0 1.2 1.4 1.7 2.0 2.4}}
}

# ---- corners ----------------------------------------------------------------
# corner dict: mos cap res vrel temp.  Name: tt_typ_typ_v1.0_t27.
proc corner {mos cap res vrel temp} {
    return [dict create mos $mos cap $cap res $res vrel $vrel temp $temp]
}
proc corner_name {c} {
    dict with c {}
    return "[string map {mos_ {}} $mos]_[string map {cap_ {}} $cap]_[string map {res_ {}} $res]_v${vrel}_t$temp"
}

# corners: the corner list of FORM for BENCH.  Short form: typical plus the two
# extremes (ss/wcs/-10 %/-40 C, ff/bcs/+10 %/85 C); the gain bench adds the
# two process/supply extremes at 27 C.  Full form: every mos corner at every
# temperature, supply +-10 % at 27 C, cap and res corners at tt/27 C.
proc corners {form bench} {
    set typ [corner mos_tt cap_typ res_typ 1.0 27]
    if {$form eq "short"} {
        set l [list $typ [corner mos_ss cap_wcs res_wcs 0.9 -40] \
                   [corner mos_ff cap_bcs res_bcs 1.1 85]]
        if {$bench eq "gain"} {
            lappend l [corner mos_ss cap_wcs res_wcs 0.9 27] \
                      [corner mos_ff cap_bcs res_bcs 1.1 27]
        }
        # the largest input capacitance: hot fast junctions with the thick-side MIM
        if {$bench eq "loading"} {lappend l [corner mos_ff cap_wcs res_wcs 1.1 85]}
        if {$bench eq "mc"} {set l [list $typ]}
        return $l
    }
    if {$bench eq "mc"} {return [list $typ]}
    set cond $::dr::spec::cond
    set l [list $typ]
    foreach m [dict get $cond mos_corners] {
        foreach t [dict get $cond temps_c] {
            if {$m eq "mos_tt" && $t == 27} continue
            lappend l [corner $m cap_typ res_typ 1.0 $t]
        }
        foreach r [dict get $cond vbody_rel] {
            if {$r == 1.0} continue
            lappend l [corner $m cap_typ res_typ $r 27]
        }
    }
    foreach c [dict get $cond cap_corners] {
        if {$c ne "cap_typ"} {lappend l [corner mos_tt $c res_typ 1.0 27]}
    }
    if {$bench in {gain loading}} {
        foreach r [dict get $cond res_corners] {
            if {$r ne "res_typ"} {lappend l [corner mos_tt cap_typ $r 1.0 27]}
        }
    }
    return $l
}

# ---- deck text ----------------------------------------------------------------
# header: model sections, the tap netlist and the temperature.
proc header {c netlist {mm 0}} {
    dict with c {}
    set m $mos; set k $cap
    if {$mm} {set m ${mos}_mismatch; set k ${cap}_mismatch}
    return [join [list ".lib cornerMOSlv.lib $m" ".lib cornerCAP.lib $k" \
        ".lib cornerRES.lib $res" ".include $netlist" ".temp $temp" \
        ".option [dict get $::dr::spec::cond tran_option]"] \n]
}

# windows: placeholder values of the three averaging windows for TSTOP, F.
proc windows {tstop f nwin} {
    set w [expr {$nwin / double($f)}]
    set d {}
    foreach k {1 2 3} {
        set e [expr {$tstop * $k / 3.0}]
        dict set d W${k}A [expr {$e - $w}]
        dict set d W${k}B $e
    }
    return $d
}

# fill: replaces @KEY@ in TEXT with the values of dict MAP.
proc fill {text map} {
    set m {}
    dict for {k v} $map {lappend m "@$k@" $v}
    set out [string map $m $text]
    if {[regexp {@[A-Z0-9]+@} $out bad]} {error "deck placeholder $bad not filled"}
    return $out
}

# common_map: placeholders shared by every bench at corner C.
proc common_map {c} {
    global V F
    set cond $::dr::spec::cond
    set vrel [dict get $c vrel]
    set vdd [expr {1.2 * $vrel}]
    return [dict create \
        CELL [dict get $V cell] BODYPIN [dict get $V bodypin] \
        VBODY [expr {[dict get $V vbody] * $vrel}] \
        F0 [dict get $cond f0_hz] RSRC [dict get $cond source_ohm] \
        PADR [dict get $cond pad_r_ohm] PADC [dict get $cond pad_c_f] \
        AREF [dict get $cond amp_ref_v] PPP [dict get $F ppp] \
        VDD $vdd VBIAS [expr {0.85 * $vdd / 1.2}] \
        REFSTAGE [file join $::here tap_refstage.spice]]
}

# ---- the benches: write decks ---------------------------------------------
# Each returns a list of {deckpath parse-key corner} triples.
proc write_deck {name text} {
    global OUT
    set p [file join $OUT $name.cir]
    set fh [open $p w]; puts -nonewline $fh $text; close $fh
    return $p
}
proc template {bench} {
    set fh [open [file join $::here tap_tb_$bench.spice]]
    set t [read $fh]; close $fh
    return $t
}

proc decks_amplitude {} {
    global F NET FORM
    set r {}
    foreach c [corners $FORM amplitude] {
        set n [corner_name $c]
        set amps [expr {$n eq "tt_typ_typ_v1.0_t27" ? [dict get $F amp_tt] : [dict get $F amp_corner]}]
        # the spec sweep is always covered at the typical corner (and at
        # every corner in the full form)
        set extra [dict get $::dr::spec::cond amp_ref_v]
        if {$FORM eq "full" || $n eq "tt_typ_typ_v1.0_t27"} {lappend extra {*}[dict get $::dr::spec::cond amp_sweep]}
        set amps [lsort -real -unique [concat $amps $extra]]
        set map [dict merge [common_map $c] [windows [dict get $F tstop] \
            [dict get $::dr::spec::cond f0_hz] [dict get $F nwin]] \
            [dict create HEADER [header $c $NET] AMPS $amps TSTOP [dict get $F tstop]]]
        lappend r [list [write_deck amplitude_$n [fill [template amplitude] $map]] $c]
    }
    return $r
}
proc decks_flatness {} {
    global F NET FORM
    set r {}
    foreach c [corners $FORM flatness] {
        set n [corner_name $c]
        set freqs [lsort -real -unique [concat [dict get $F freqs] [dict get $::dr::spec::cond f0_hz]]]
        # windows sized for the lowest frequency (whole periods at every f in the list)
        set map [dict merge [common_map $c] [windows [dict get $F tstop] 1e8 [expr {[dict get $F nwin] / 24.0}]] \
            [dict create HEADER [header $c $NET] FREQS $freqs TSTOP [dict get $F tstop]]]
        lappend r [list [write_deck flatness_$n [fill [template flatness] $map]] $c]
    }
    return $r
}
proc decks_settling {} {
    global F NET FORM OUT
    set r {}
    foreach c [corners $FORM settling] {
        set n [corner_name $c]
        set t [dict get $F settle_t]
        set map [dict merge [common_map $c] [windows $t [dict get $::dr::spec::cond f0_hz] [dict get $F nwin]] \
            [dict create HEADER [header $c $NET] TSTOP $t WAVE settling_$n.wave]]
        lappend r [list [write_deck settling_$n [fill [template settling] $map]] $c]
    }
    return $r
}
proc decks_loading {} {
    global NET FORM
    set r {}
    foreach c [corners $FORM loading] {
        set n [corner_name $c]
        set map [dict merge [common_map $c] [dict create HEADER [header $c $NET]]]
        lappend r [list [write_deck loading_$n [fill [template loading] $map]] $c]
    }
    return $r
}
proc decks_mc {} {
    global F NET FORM OUT
    set cond $::dr::spec::cond
    set c [lindex [corners $FORM mc] 0]
    set n [corner_name $c]
    set base [dict merge [common_map $c] [windows [dict get $F tstop] [dict get $cond f0_hz] [dict get $F nwin]] \
        [dict create HEADER [header $c $NET 1] TSTOP [dict get $F tstop]]]
    set pair [write_deck mc_pair_$n [fill [template mc_pair] $base]]
    set seeds {}
    for {set i 1} {$i <= [dict get $cond [dict get $F mc]]} {incr i} {
        lappend seeds [expr {[dict get $cond mc_seed] + $i}]
    }
    set map [dict merge $base [dict create PAIRCKT [file tail $pair] SEEDS $seeds]]
    return [list [list [write_deck mc_$n [fill [template mc] $map]] $c]]
}
proc decks_gain {} {
    global F NET FORM
    set cond $::dr::spec::cond
    set r {}
    set aref [dict get $cond amp_ref_v]
    foreach c [corners $FORM gain] {
        set n [corner_name $c]
        # stage input: 2*aref open circuit -> about aref at the terminated input
        set map [dict merge [common_map $c] [windows [dict get $F tstop] [dict get $cond f0_hz] [dict get $F nwin]] \
            [dict create HEADER [header $c $NET] TSTOP [dict get $F tstop] AIN [expr {2 * $aref}]]]
        lappend r [list [write_deck gain_$n [fill [template gain] $map]] $c]
        # the detector's own transfer curve at this corner (rf-node amplitude)
        set amps {}
        foreach k [dict get $F curve_rel] {lappend amps [expr {$k * $aref}]}
        dict set map AMPS $amps
        lappend r [list [write_deck gaincurve_$n [fill [template amplitude] $map]] $c]
    }
    return $r
}

# ---- main -------------------------------------------------------------------
proc usage {} {
    puts stderr "usage: run_bench.tcl VARIANT sch|pex short|full ?amplitude|flatness|settling|loading|mc|gain ...?"
    exit 2
}
lassign $argv VAR VIEW FORM
set BENCHES [lrange $argv 3 end]
if {$VAR eq "" || $VIEW ni {sch pex} || $FORM ni {short full}} usage
# order: longest decks first (better packing on few cores)
set all {mc settling gain amplitude flatness loading}
if {$BENCHES eq ""} {set BENCHES $all}
set BENCHES [lmap b $all {expr {$b in $BENCHES ? $b : [continue]}}]
foreach b $BENCHES {
    if {$b ni $all} {puts stderr "error: bench '$b' unknown, allowed [join $all |]"; exit 2}
}
set F [dict get $forms $FORM]
# env DR_TSTOP / DR_PPP: override transient length and steps (accuracy checks)
if {[info exists env(DR_TSTOP)]} {dict set F tstop $env(DR_TSTOP)}
if {[info exists env(DR_PPP)]} {dict set F ppp $env(DR_PPP)}
if {[catch {set V [variant_info $root $VAR]} msg]} {puts stderr "error: $msg"; exit 1}
set NET [expr {$VIEW eq "sch" ? [dict get $V sch] : [dict get $V pex]}]
if {[info exists env(DR_NETLIST)]} {set NET [file normalize $env(DR_NETLIST)]}
if {![file readable $NET]} {puts stderr "error: netlist $NET missing (make build/$VAR/[expr {$VIEW eq {sch} ? {netlist} : {pex}}].stamp)"; exit 1}
set OUT [file join $root build $VAR $VIEW]
if {[info exists env(DR_OUT)]} {set OUT [file normalize $env(DR_OUT)]}
file mkdir $OUT
prepare_spiceinit $OUT
if {[dict get $V pair]} {
    set cond $::dr::spec::cond
    lassign [pair_half $V $NET $OUT [dict get $cond pad_r_ohm] [dict get $cond pad_c_f] [dict get $cond source_ohm]] NET cell
    dict set V cell $cell
}

set jobs [expr {[info exists env(JOBS)] && [string is integer -strict [string trim $env(JOBS)]] ? [string trim $env(JOBS)] : [ncores]}]
set decks {}
foreach b $BENCHES {
    foreach d [decks_$b] {lappend decks [list $b {*}$d]}
}
set t0 [clock milliseconds]
run_decks $OUT [lmap d $decks {lindex $d 1}] $jobs
set failed 0
foreach b $BENCHES {
    set mine [lsearch -all -inline -index 0 $decks $b]
    if {[catch {parse_$b $OUT $mine} dat]} {
        puts stderr "error: $b: $dat"
        set failed 1
        continue
    }
    dict set dat form $FORM
    dict set dat netlist $NET
    set fh [open [file join $OUT $b.dat] w]
    puts $fh $dat
    close $fh
}
puts "run_bench: $VAR $VIEW $FORM [llength $decks] decks in [expr {([clock milliseconds] - $t0) / 1000.0}] s on $jobs jobs"
exit $failed
