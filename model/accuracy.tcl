#!/usr/bin/env tclsh
# accuracy.tcl -- the behavioural model against the transistor-level cell.
#   tclsh model/accuracy.tcl tran  VARIANT.tcl BDIR
#       transistor runs (extracted netlist when present) -> BDIR/model/tran.txt
#   tclsh model/accuracy.tcl model VARIANT.tcl BDIR OUT ?key=value|key*=factor|key+=delta ...? ?only=p1,p2?
#       the same benches on the model (the committed modelcard
#       views/<v>/<cell>_model.spice of make model,
#       OSDI BDIR/model/daisy_tap.osdi), optionally with parameters overridden
#       (a planted fault), compared with tran.txt -> OUT
# Bench: ideal sine source with 50 ohm, pad load 10 Mohm || 100 fF (spec cond),
# body at the variant's bias, corner mos_tt / cap_typ, 1 us transient at 10 ps
# maximum step; the output is the mean of v(out) over 0.9..1 us.  The detector
# output is its change against the zero-RF run at the same temperature.
source [file join [file dirname [file normalize [info script]]] sim.tcl]

namespace eval dr::acc {
    # sampled points per body mode: name temp(C) f(Hz) amplitude(V peak);
    # amplitude 0 = reference.  Forward: the small-signal tap, 0.05..1 V.
    # Tied: the large-signal tap (spec scope reason `tied`): 0.3..1 V, with
    # the same frequency (1, 6 GHz) and temperature (-40, 85 C) points.
    # Calibration targets (model/fit.tcl cal_set): 0.3 and 0.5 V at -40 and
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
    variable tstep 10e-12      ;# s, maximum step
    variable window {0.9e-6 1e-6}
}

# use_mode: selects the point set of the body mode of variant D.
proc dr::acc::use_mode {d} {
    variable points; variable points_mode
    set points [dict get $points_mode [dict get $d body]]
}

# ---------------------------------------------------------------------------
# deck: one bench; DUT is the subcircuit name, PRE extra control lines.
# Every tap of the cell (two for a pair) has its own 50 ohm source resistor
# and pad load; the results are vout (first tap) and vout_b (second tap).
proc dr::acc::deck {d dut inc temp f amp pre} {
    variable tstop; variable tstep; variable window
    set vb [expr {[dict get $d body] eq "forward" ? [dict get $d vbody] : 0}]
    set t "* accuracy bench $dut T=$temp f=$f A=$amp\n[dr::msim::libs]"
    append t ".include $inc\n.temp $temp\n.option [dict get $dr::spec::cond tran_option]\n"
    append t "Vrf src 0 dc 0 sin(0 $amp $f)\n"
    append t [dr::msim::xline $d dut $dut]
    if {"vbody" in [dr::netlist::pins $d]} {append t "Vb vb 0 $vb\n"}
    set meas ""
    foreach tp [dr::msim::taps $d] sfx {"" _b} {
        if {$tp eq ""} break
        lassign $tp rf out
        append t "Rs_$rf src $rf [dict get $dr::spec::cond source_ohm]\n"
        append t "Rl_$out $out 0 [dict get $dr::spec::cond pad_r_ohm]\nCl_$out $out 0 [dict get $dr::spec::cond pad_c_f]\n"
        append meas "meas tran vout$sfx avg v($out) from=[lindex $window 0] to=[lindex $window 1]\n"
        append meas "echo RESULT vout$sfx \$&vout$sfx\n"
    }
    append t ".control\n$pre"
    append t "tran $tstep $tstop 0 $tstep\n$meas.endc\n.end\n"
    return $t
}

# suffixes: result-name suffixes of the taps of D ("" and, for a pair, _b).
proc dr::acc::suffixes {d} {
    return [expr {[dict get $d pair] ? {"" _b} : {""}}]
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

# read_dict: "name value" lines of a result file.
proc dr::acc::read_dict {path} {
    if {![file exists $path]} {error "missing $path (make model VARIANT=...)"}
    set r [dict create]
    set fh [open $path]
    foreach line [split [read $fh] \n] {
        if {[string match #* $line] || [llength $line] < 2} continue
        dict set r [lindex $line 0] [lindex $line 1]
    }
    close $fh
    return $r
}

# override: modelcard text with KEY=VALUE, KEY*=FACTOR or KEY+=DELTA applied
# on every line that has KEY (each stage's .model line of a multi-stage card).
proc dr::acc::override {card ovs} {
    foreach o $ovs {
        if {![regexp {^(\w+)(\*=|\+=|=)(\S+)$} $o -> k op f]} {
            error "accuracy: override '$o' must be key=value, key*=factor or key+=delta"
        }
        set hit 0; set out {}
        foreach line [split $card \n] {
            if {[regexp "\\m$k=(\\S+)" $line -> v]} {
                set nv [switch -- $op {*= {expr {$v * $f}} += {expr {$v + $f}} default {set f}}]
                regsub "\\m$k=\\S+" $line "$k=$nv" line
                incr hit
            }
            lappend out $line
        }
        if {!$hit} {error "accuracy: no parameter '$k' in the modelcard"}
        set card [join $out \n]
    }
    return $card
}

# model_card: the committed modelcard of variant D (views/, written by make model).
proc dr::acc::model_card {d} {
    return [file join [file dirname $::dr_model_here] views [dict get $d name] [dr::variant::cell $d]_model.spice]
}

proc dr::acc::main {argv} {
    variable points
    lassign $argv what file bdir out
    if {$bdir eq ""} {error "usage: accuracy.tcl tran|model VARIANT.tcl BDIR ?OUT overrides?"}
    set d [dr::variant::load $file]
    use_mode $d
    set cell [dr::variant::cell $d]
    set mdir [file normalize [file join $bdir model]]
    switch -- $what {
        tran {
            lassign [dr::msim::cell_netlist $bdir $cell] net kind
            set r [run_points $d $cell $net [file join $mdir tran] ""]
            set txt "# transistor-level v(out) at 0.9..1 us ($kind netlist $net), V\n"
            dict for {k v} $r {append txt "$k $v\n"}
            dr::msim::write [file join $mdir tran.txt] $txt
            puts "accuracy: transistor runs of $cell ($kind) -> $mdir/tran.txt"
        }
        model {
            if {$out eq ""} {error "model needs OUT"}
            set tr [read_dict [file join $mdir tran.txt]]
            set tag [file rootname [file tail $out]]
            set wdir [file join $mdir run_$tag]
            file mkdir $wdir
            set cpath [model_card $d]
            if {![file exists $cpath]} {error "missing $cpath (make model VARIANT=[dict get $d name])"}
            set fh [open $cpath]; set card [read $fh]; close $fh
            set ovs {}; set only {}
            foreach a [lrange $argv 4 end] {
                if {[regexp {^only=(\S+)$} $a -> l]} {set only [split $l ,]} else {lappend ovs $a}
            }
            set card [override $card $ovs]
            dr::msim::write [file join $wdir card.spice] $card
            set pre "pre_osdi [file join $mdir daisy_tap.osdi]\n"
            set mr [run_points $d ${cell}_model [file join $wdir card.spice] $wdir $pre $only]
            set txt "# model vs transistor, $cell, overrides: [lrange $argv 4 end]\n"
            append txt "# body [dict get $d body]; sampled points:[join [lmap {n t f a} $points {expr {$a == 0 ? [continue] : " $t C/[format %g [expr {$f / 1e9}]] GHz/$a V"}}] ,]\n"
            append txt "# point temp f amp v_tran v_model dv_tran dv_model err_db\n"
            set worst ""; set wdb -1
            foreach {pname temp f amp} $points {
                foreach sfx [suffixes $d] {
                    set name $pname$sfx
                    if {![dict exists $mr $name]} continue
                    if {$amp == 0} {
                        append txt "ped_$name [dict get $tr $name] [dict get $mr $name]\n"
                        continue
                    }
                    set z [ref_of $temp]$sfx
                    set dt [expr {[dict get $tr $name] - [dict get $tr $z]}]
                    set dm [expr {[dict get $mr $name] - [dict get $mr $z]}]
                    if {$dt <= 0 || $dm <= 0} {
                        set e nan            ;# no dB comparison without a positive change
                        set ae 1e9
                    } else {
                        set e [format %.3f [expr {20 * log10($dm / $dt)}]]
                        set ae [expr {abs($e)}]
                    }
                    append txt [format "%-8s %4s %-6s %-5s %.6g %.6g %.6g %.6g %s\n" \
                        $name $temp $f $amp [dict get $tr $name] [dict get $mr $name] $dt $dm $e]
                    if {$ae > $wdb} {set wdb $ae; set worst $name}
                }
            }
            if {$wdb >= 1e9} {set wtxt nan} else {set wtxt [format %.3f $wdb]}
            append txt "worst $worst $wtxt\n"
            dr::msim::write $out $txt
            puts -nonewline $txt
        }
        default {error "unknown step '$what', allowed tran|model"}
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dr::acc::main $argv} msg]} {
        puts stderr "error: $msg"
        exit 1
    }
}
