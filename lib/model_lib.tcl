# model_lib.tcl -- helpers of the model engine (lib/model.tcl) and the kinds'
# model fits and accuracy benches: run folders, decks through the one
# ngspice runner, the accuracy report every kind writes, parameter
# overrides of a modelcard (planted faults).
#
# Accuracy report (t_41, the datasheet and the model report read it): one
# line per sampled point "name temp f amp v_ref v_model dv_ref dv_model
# err_db" (dv: the change against the point's reference; err_db = 20 log10
# (dv_model / dv_ref), nan when a change is not positive), comment lines
# "# ...", first "# model vs ...", second "# body ..." naming the point set,
# and the last line "worst <point> <|dB|>".

namespace eval dr::msim {
    variable T0c 27            ;# C, nominal temperature of the fits
}

# cell_netlist: {path view} of the extracted netlist of variant build folder
# BDIR when present, else the hand-written one.
proc dr::msim::cell_netlist {bdir cell} {
    set pex [file join $bdir $cell.pex.spice]
    if {[file exists $pex]} {return [list [file normalize $pex] pex]}
    set sp [file join $bdir $cell.spice]
    if {![file exists $sp]} {error "missing $sp (run make netlist VARIANT=...)"}
    return [list [file normalize $sp] sch]
}

proc dr::msim::prepare {dir} {dr::ngspice::prepare $dir}
proc dr::msim::write {path text} {dr::io::write_atomic $path $text}

# run_many: runs DECKS (paths) through the runner; returns dict deck ->
# dict of the deck's "RESULT name value" lines.
proc dr::msim::run_many {decks {tag model}} {
    dr::ngspice::run_many $decks $tag
    set res [dict create]
    foreach d $decks {dict set res $d [dr::ngspice::results $d RESULT]}
    return $res
}

# read_cols: rows of numbers from an ngspice wrdata file.
proc dr::msim::read_cols {path} {
    set rows {}
    foreach line [split [dr::io::slurp $path] \n] {
        if {[llength $line] >= 2} {lappend rows $line}
    }
    return $rows
}

# libs: model library lines for MOS corner CORNER with typical caps/resistors.
proc dr::msim::libs {{corner mos_tt} {res res_typ}} {
    return ".lib cornerMOSlv.lib $corner\n.lib cornerCAP.lib cap_typ\n.lib cornerRES.lib $res\n"
}

# taps: {rf out} pin pairs of the variant's detector taps, in pin order: the
# input pins paired with the output pins of the pin table.
proc dr::msim::taps {d} {
    set kind [dict get $d kind]
    if {[dr::kind::has $kind chains]} {
        return [lmap ch [dr::kind::call $kind chains $d] {lrange $ch 0 1}]
    }
    set ins {}; set outs {}
    foreach p [dr::pins::table $d] {
        lassign $p name dir use
        if {$use ne "signal"} continue
        if {$dir eq "input"} {lappend ins $name} elseif {$dir eq "output"} {lappend outs $name}
    }
    return [lmap i $ins o $outs {list $i $o}]
}

# power_pins: the pins of D whose use is power (bias pins), in pin order.
proc dr::msim::power_pins {d} {
    return [lmap p [dr::pins::table $d] {expr {[lindex $p 2] eq "power" ? [lindex $p 0] : [continue]}}]
}

# bias_node: the bench node of power pin PIN of D: vb for the first, the
# pin's own name for the others.
proc dr::msim::bias_node {d pin} {
    return [expr {$pin eq [lindex [power_pins $d] 0] ? "vb" : $pin}]
}

# xline: instance line "X<name> <nodes> <sub>" with the variant's pins in
# order; MAP gives the node of a pin (gnd -> 0 and a power pin -> its
# bias_node by default, every other pin its own name).
proc dr::msim::xline {d name sub {map {}}} {
    set nodes {}
    set power [power_pins $d]
    foreach p [dr::pins::names $d] {
        if {[dict exists $map $p]} {
            lappend nodes [dict get $map $p]
        } elseif {$p eq "gnd"} {
            lappend nodes 0
        } elseif {$p in $power} {
            lappend nodes [bias_node $d $p]
        } else {
            lappend nodes $p
        }
    }
    return "X$name [join $nodes] $sub\n"
}

# y_readout: the control lines that print, for each {name source} of
# PAIRS, the real and imaginary parts of the admittance -i(source) of an
# AC analysis as RESULT <name>r and RESULT <name>i (a two-port's Y11, Y21,
# Y22 with the port driven by the source).
proc dr::msim::y_readout {pairs} {
    set t ""
    foreach {k src} $pairs {
        append t "let ${k}r = real(-i($src))\necho RESULT ${k}r \$&${k}r\n"
        append t "let ${k}i = imag(-i($src))\necho RESULT ${k}i \$&${k}i\n"
    }
    return $t
}

# linfit: least-squares line through {x y} pairs -> {slope intercept}.
proc dr::msim::linfit {xy} {
    set n [llength $xy]; set sx 0; set sy 0; set sxx 0; set sxy 0
    foreach p $xy {
        lassign $p x y
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set den [expr {$n * $sxx - $sx * $sx}]
    if {$den == 0} {error "degenerate line fit"}
    set a [expr {($n * $sxy - $sx * $sy) / $den}]
    return [list $a [expr {($sy - $a * $sx) / $n}]]
}

# read_dict: "name value" lines of a result file.
proc dr::msim::read_dict {path} {
    if {![file exists $path]} {error "missing $path (make model VARIANT=...)"}
    set r [dict create]
    foreach line [split [dr::io::slurp $path] \n] {
        if {[string match #* $line] || [llength $line] < 2} continue
        dict set r [lindex $line 0] [lindex $line 1]
    }
    return $r
}

# override: modelcard text CARD with KEY=VALUE, KEY*=FACTOR or KEY+=DELTA
# applied on every line that has KEY (each stage's .model line).
proc dr::msim::override {card ovs} {
    foreach o $ovs {
        if {![regexp {^(\w+)(\*=|\+=|=)(\S+)$} $o -> k op f]} {
            error "model: override '$o' must be key=value, key*=factor or key+=delta"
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
        if {!$hit} {error "model: no parameter '$k' in the modelcard"}
        set card [join $out \n]
    }
    return $card
}

# accuracy_line: one point line of the accuracy report; returns {line |dB|}
# (|dB| 1e9 when a change is not positive).
proc dr::msim::accuracy_line {name temp f amp vr vm dr dm} {
    if {$dr <= 0 || $dm <= 0} {
        set e nan; set ae 1e9
    } else {
        set e [format %.5f [expr {20 * log10($dm / $dr)}]]
        set ae [expr {abs($e)}]
    }
    set l [format "%-9s %4s %-6s %-5s %.6g %.6g %.6g %.6g %s" $name $temp $f $amp $vr $vm $dr $dm $e]
    return [list $l $ae]
}
