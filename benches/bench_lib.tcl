# bench_lib.tcl -- helpers of benches/run_bench.tcl: variant facts, running
# ngspice decks in parallel, parsing "RES ..." lines, settled-level
# extrapolation, transfer-curve inversion and the per-bench .dat builders.

# ---- variant ------------------------------------------------------------------
# variant_info: cell, body pin and netlist paths of variant VAR.
proc variant_info {root var} {
    set vf [file join $root variants $var.tcl]
    if {![file readable $vf]} {error "variant '$var' has no variants/$var.tcl"}
    set get [list tclsh [file join $root compiler daisy.tcl] get $vf]
    set cell [exec {*}$get cell]
    set pins [exec {*}$get pins]
    set body [exec {*}$get body]
    set vbody 0
    if {$body eq "forward"} {set vbody [exec {*}$get vbody]}
    set pair [expr {[lindex $pins 0] eq "rf_a"}]
    if {!$pair && [llength $pins] ni {3 4}} {error "variant '$var': pins '$pins' are not a tap's (rf out gnd ?vbody?)"}
    set bodypin [expr {"vbody" in $pins ? "vb" : ""}]
    set b [file join $root build $var]
    return [dict create cell $cell pins $pins pair $pair body $body vbody $vbody bodypin $bodypin \
        sch [file join $b $cell.spice] pex [file join $b $cell.pex.spice]]
}

# pair_half: for a matched pair, a bench wrapper <cell>_half (pins rf out gnd
# ?vbody?) around the laid-out pair NET: tap a is the device under test, tap
# b sits beside it in its own application (rf_b on the 50 ohm source
# resistance to gnd, out_b on the pad load), so coupling between the two taps
# stays in every bench.  Writes DIR/half.spice; returns {netlist cell}.
proc pair_half {V net dir padr padc rsrc} {
    set cell [dict get $V cell]
    set body [expr {[dict get $V bodypin] ne "" ? " vbody" : ""}]
    set t "* bench wrapper: tap a of the pair $cell (benches/bench_lib.tcl pair_half)\n"
    append t ".include $net\n.subckt ${cell}_half rf out gnd$body\n"
    append t "Xpair rf out rf_b out_b gnd$body $cell\n"
    append t "Rsb rf_b gnd $rsrc\nRpb out_b gnd $padr\nCpb out_b gnd $padc\n.ends ${cell}_half\n"
    set path [file join $dir half.spice]
    set fh [open $path w]; puts -nonewline $fh $t; close $fh
    return [list $path ${cell}_half]
}

# ---- running ngspice ---------------------------------------------------------
proc ncores {} {
    if {[catch {exec nproc} n]} {set n 2}
    return $n
}
# prepare_spiceinit: copies the kit .spiceinit into DIR (ngspice reads it from cwd).
proc prepare_spiceinit {dir} {
    set src [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $src]} {error "kit .spiceinit missing: $src (PDK_ROOT?)"}
    file copy -force $src [file join $dir .spiceinit]
    # one thread per ngspice: the driver runs the decks in parallel instead
    set fh [open [file join $dir .spiceinit] a]
    puts $fh "set num_threads=1"
    close $fh
}
# run_decks: runs every deck (paths in DIR) with up to JOBS ngspice processes,
# one thread each; the output of each goes to <deck>.log.  Decks start in list
# order (the caller puts the longest first).  ngspice writes into the pipe
# (not a file), so EOF means the process has ended and close does not block.
proc run_decks {dir decks jobs} {
    set ::env(OMP_NUM_THREADS) 1
    set queue $decks
    set ::running 0
    foreach d $decks {file delete -force $d.log}
    while {[llength $queue] || $::running} {
        while {$::running < $jobs && [llength $queue]} {
            set d [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set log [open $d.log w]
            set fh [open "|sh -c {cd [file dirname $d] && exec ngspice -b [file tail $d] 2>&1}" r]
            fconfigure $fh -blocking 0
            fileevent $fh readable [list deck_done $fh $log]
            incr ::running
        }
        vwait ::running
    }
}
proc deck_done {fh log} {
    puts -nonewline $log [read $fh]
    if {[eof $fh]} {
        fconfigure $fh -blocking 1
        catch {close $fh}
        close $log
        incr ::running -1
    }
}

# res_lines: the "RES ..." lines of DECK's log, each as a list without "RES".
proc res_lines {deck} {
    set log $deck.log
    if {![file readable $log]} {error "[file tail $deck]: no log"}
    set fh [open $log]; set txt [read $fh]; close $fh
    set out {}
    foreach l [split $txt \n] {
        if {[string match "RES *" $l]} {lappend out [lrange $l 1 end]}
    }
    if {![llength $out]} {
        set err [lsearch -inline -regexp [split $txt \n] {(?i)error|fatal}]
        error "[file tail $deck]: no results ($err)"
    }
    return $out
}
proc num {x} {
    if {![string is double -strict $x]} {error "non-numeric simulator result '$x'"}
    return $x
}

# ---- numerics -----------------------------------------------------------------
# settled: Aitken extrapolation of three equally spaced window averages.  Falls
# back to the last window when the sequence is not a decaying exponential
# (already settled to numerical noise, or oscillating).  Returns {value ok}.
proc settled {a b c} {
    set d1 [expr {$b - $a}]; set d2 [expr {$c - $b}]
    if {abs($d1) < 1e-9 || $d1 * $d2 <= 0 || abs($d2) >= 0.95 * abs($d1)} {
        return [list $c [expr {abs($d2) < 1e-7}]]
    }
    return [list [expr {$c - $d2 * $d2 / ($d2 - $d1)}] 1]
}
# invert: amplitude that gives detector change DV on curve {amp dv ...}
# (piecewise linear in log-log; extrapolates the end segments).
proc invert {curve dv} {
    set pts [lsort -real -index 1 $curve]
    if {[llength $pts] < 2} {error "transfer curve has under 2 points"}
    if {$dv <= 0} {return 0.0}
    set n [llength $pts]
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lindex $pts $i] a0 v0
        lassign [lindex $pts [expr {$i + 1}]] a1 v1
        if {$dv <= $v1 || $i == $n - 2} break
    }
    # a curve that is not positive and rising here cannot be inverted: -1
    if {$v0 <= 0 || $v1 <= 0 || $v1 == $v0} {return -1.0}
    set t [expr {(log($dv) - log($v0)) / (log($v1) - log($v0))}]
    return [expr {exp(log($a0) + $t * (log($a1) - log($a0)))}]
}
proc db20 {x} {return [expr {20.0 * log10($x)}]}

# ---- parsers: build the .dat dicts --------------------------------------------
# Each gets OUT and the list {bench deck corner ...} of its decks.
proc parse_amplitude {out decks} {
    set d [dict create]
    foreach e $decks {
        lassign $e b deck c
        set n [corner_name $c]
        dict set d corners $n $c
        set ped ""; set curve {}; set rfpk {}; set ok 1
        foreach r [res_lines $deck] {
            switch [lindex $r 0] {
                ped {set ped [num [lindex $r 1]]}
                amp {
                    lassign $r - a pp w1 w2 w3
                    lassign [settled [num $w1] [num $w2] [num $w3]] v k
                    if {!$k} {set ok 0}
                    lappend curve [list $a [expr {$v - $ped}]]
                    lappend rfpk [list $a [expr {[num $pp] / 2.0}]]
                }
            }
        }
        dict set d ped $n $ped
        dict set d curve $n $curve
        dict set d rfpk $n $rfpk
        dict set d extrapolation_ok $n $ok
        # vout50: change at the reference amplitude
        set aref [dict get $::dr::spec::cond amp_ref_v]
        set v50 [lindex [lsearch -inline -real -index 0 $curve $aref] 1]
        dict set d vout50 $n $v50
        # mono: 1 when the change rises strictly over the sweep 20 mV..1 V
        lassign [dict get $::dr::spec::cond mono_sweep] lo hi
        set mono 1; set prev -1e9
        foreach p [lsort -real -index 0 $curve] {
            lassign $p a v
            if {$a < $lo - 1e-12 || $a > $hi + 1e-12} continue
            if {$v <= $prev} {set mono 0}
            set prev $v
        }
        dict set d mono $n $mono
    }
    return $d
}
proc parse_flatness {out decks} {
    set d [dict create]
    set f0 [dict get $::dr::spec::cond f0_hz]
    lassign [dict get $::dr::spec::cond flat_band_hz] flo fhi
    foreach e $decks {
        lassign $e b deck c
        set n [corner_name $c]
        dict set d corners $n $c
        set ped ""; set pts {}
        foreach r [res_lines $deck] {
            switch [lindex $r 0] {
                ped {set ped [num [lindex $r 1]]}
                freq {
                    lassign $r - f w1 w2 w3
                    lassign [settled [num $w1] [num $w2] [num $w3]] v k
                    lappend pts [list $f [expr {$v - $ped}]]
                }
            }
        }
        set ref [lindex [lsearch -inline -real -index 0 $pts $f0] 1]
        dict set d ped $n $ped
        dict set d change $n $pts
        if {$ref eq "" || $ref <= 0} {
            # no detector output at f0: flatness undefined, reported as 99 dB
            dict set d rel_db $n {}
            dict set d flat $n 99.0
            continue
        }
        set rel {}; set worst 0.0
        foreach p $pts {
            lassign $p f v
            set db [expr {$v > 0 ? [db20 [expr {$v / $ref}]] : -999.0}]
            lappend rel [list $f $db]
            if {$f >= $flo && $f <= $fhi && abs($db) > $worst} {set worst [expr {abs($db)}]}
        }
        dict set d ped $n $ped
        dict set d change $n $pts
        dict set d rel_db $n $rel
        dict set d flat $n $worst
    }
    return $d
}
proc parse_settling {out decks} {
    set d [dict create]
    set f0 [dict get $::dr::spec::cond f0_hz]
    foreach e $decks {
        lassign $e b deck c
        set n [corner_name $c]
        dict set d corners $n $c
        set ped ""; set wave ""
        foreach r [res_lines $deck] {
            switch [lindex $r 0] {
                ped  {set ped [num [lindex $r 1]]}
                win  {lassign [settled [num [lindex $r 1]] [num [lindex $r 2]] [num [lindex $r 3]]] vinf ok}
                wave {set wave [file join $out [lindex $r 1]]}
            }
        }
        set target [expr {$ped + 0.9 * ($vinf - $ped)}]
        # period-averaged waveform; settle = last time the average is below target
        set fh [open $wave]; set rows [split [string trim [read $fh]] \n]; close $fh
        set per [expr {1.0 / $f0}]
        set tlast 0.0; set acc 0.0; set cnt 0; set tstart -1; set tend 0.0
        set avgs {}
        foreach row $rows {
            lassign $row t v
            if {$tstart < 0} {set tstart $t}
            set acc [expr {$acc + $v}]; incr cnt
            if {$t - $tstart >= $per} {
                set m [expr {$acc / $cnt}]
                lappend avgs [list $t $m]
                if {($vinf > $ped && $m < $target) || ($vinf < $ped && $m > $target)} {set tlast $t}
                set acc 0.0; set cnt 0; set tstart -1
            }
            set tend $t
        }
        file delete $wave
        dict set d ped $n $ped
        dict set d settled $n [expr {$vinf - $ped}]
        dict set d settle $n $tlast
        dict set d reached $n [expr {$tlast < 0.9 * $tend}]
        # a coarse trace for the plots: every 50th period average
        set tr {}
        for {set i 0} {$i < [llength $avgs]} {incr i 50} {lappend tr [lindex $avgs $i]}
        dict set d trace $n $tr
    }
    return $d
}
proc parse_loading {out decks} {
    set d [dict create]
    foreach e $decks {
        lassign $e b deck c
        set n [corner_name $c]
        dict set d corners $n $c
        foreach r [res_lines $deck] {
            set v($n,[lindex $r 0]) [num [lindex $r 1]]
        }
        dict set d ped $n $v($n,ped)
        dict set d gain_with $n $v($n,gain_with)
        dict set d gain_without $n $v($n,gain_without)
        dict set d loading $n [expr {abs($v($n,gain_with) - $v($n,gain_without))}]
        dict set d cin $n $v($n,cin)
        dict set d gin $n $v($n,gin)
    }
    return $d
}
proc parse_mc {out decks} {
    set d [dict create]
    lassign [lindex $decks 0] b deck c
    set n [corner_name $c]
    dict set d corners $n $c
    set offs {}; set peds {}; set chg {}
    foreach r [res_lines $deck] {
        if {[lindex $r 0] ne "mc"} continue
        lassign $r - i pa pb a1 a2 a3 b1 b2 b3
        set va [lindex [settled $a1 $a2 $a3] 0]
        set vb [lindex [settled $b1 $b2 $b3] 0]
        set ca [expr {$va - $pa}]; set cb [expr {$vb - $pb}]
        lappend offs [expr {$ca - $cb}]
        lappend peds [expr {$pa - $pb}]
        lappend chg [expr {($ca + $cb) / 2.0}]
    }
    if {[llength $offs] < 2} {error "mc: under 2 states finished"}
    # distinct states prove the seed changes the mismatch draw
    if {[llength [lsort -unique $peds]] < 2 && [llength [lsort -unique $offs]] < 2} {
        error "mc: every state identical (mismatch libraries not active?)"
    }
    dict set d offset_v $n $offs
    dict set d ped_offset_v $n $peds
    dict set d change_v $n $chg
    dict set d sigma_v $n [stdev $offs]
    dict set d ped_sigma_v $n [stdev $peds]
    dict set d mean_change_v $n [expr {[tcl::mathop::+ {*}$chg] / [llength $chg]}]
    return $d
}
proc stdev {l} {
    set n [llength $l]
    set m [expr {[tcl::mathop::+ {*}$l] / double($n)}]
    set s 0.0
    foreach x $l {set s [expr {$s + ($x - $m) ** 2}]}
    return [expr {sqrt($s / ($n - 1))}]
}
proc parse_gain {out decks} {
    set d [dict create]
    set curves {}
    foreach e $decks {
        lassign $e b deck c
        set n [corner_name $c]
        if {[string match "*gaincurve_*" $deck]} {
            set ped ""; set curve {}
            foreach r [res_lines $deck] {
                switch [lindex $r 0] {
                    ped {set ped [num [lindex $r 1]]}
                    amp {
                        lassign $r - a pp w1 w2 w3
                        set v [lindex [settled [num $w1] [num $w2] [num $w3]] 0]
                        # abscissa: amplitude at the tap's rf pin
                        lappend curve [list [expr {[num $pp] / 2.0}] [expr {$v - $ped}]]
                    }
                }
            }
            dict set curves $n $curve
        }
    }
    foreach e $decks {
        lassign $e b deck c
        set n [corner_name $c]
        if {[string match "*gaincurve_*" $deck]} continue
        dict set d corners $n $c
        foreach r [res_lines $deck] {set g([lindex $r 0]) [lrange $r 1 end]}
        lassign $g(ped) p1 p2
        set v1 [lindex [settled {*}$g(tap1)] 0]
        set v2 [lindex [settled {*}$g(tap2)] 0]
        set c1 [expr {$v1 - $p1}]; set c2 [expr {$v2 - $p2}]
        set curve [dict get $curves $n]
        set a1 [invert $curve $c1]; set a2 [invert $curve $c2]
        lassign $g(pk) inpp outpp
        set true [num [lindex $g(gain_ac) 0]]
        # no positive change at a tap: gain not extractable, error shown as 99 dB
        set ext [expr {($a1 > 0 && $a2 > 0) ? [db20 [expr {$a2 / $a1}]] : "none"}]
        dict set d ped $n [list $p1 $p2]
        dict set d change $n [list $c1 $c2]
        dict set d amp_extracted $n [list $a1 $a2]
        dict set d amp_true $n [list [expr {$inpp / 2.0}] [expr {$outpp / 2.0}]]
        dict set d gain_ac $n $true
        dict set d gain_large $n [db20 [expr {$outpp / $inpp}]]
        dict set d gain_extracted $n $ext
        dict set d gain_err $n [expr {$ext eq "none" ? 99.0 : abs($ext - $true)}]
        dict set d curve $n $curve
    }
    return $d
}
