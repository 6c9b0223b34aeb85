#!/usr/bin/env tclsh
# att_check.tcl -- loss and flatness of the T attenuator pad over 1..6 GHz.
#   tclsh benches/att_check.tcl ?VARIANT?        (default att9; needs attenuator 1)
# Runs benches/att_tb_sparam.spice on build/<v>/dr_<v>.spice and, when present,
# build/<v>/dr_<v>.pex.spice, at every resistor corner, in build/<v>/att/.
# Prints insertion loss at 1, 2.4, 6 GHz, the flatness (max - min loss over
# 1..6 GHz) and the worst return loss.  Exit 1 when, at res_typ, the loss at
# 2.4 GHz is outside atten_db +- loss_tol or the flatness exceeds flat_max
# (for either netlist); other corners are reported with their margins.
# Env: ATT_DUT=<file> replaces the hand-written netlist (planted-fault tests).

set root [file dirname [file dirname [file normalize [info script]]]]
foreach f {rules kit variant atten netlist} {source [file join $root compiler lib $f.tcl]}
source [file join $root spec spec.tcl]

namespace eval att {
    # limits: value, unit, source
    variable limits [dict create \
        loss_tol {0.5 dB "issue 4: loss at 2.4 GHz within atten_db +- 0.5 dB at res_typ"} \
        flat_max {1.0 dB "issue 4: max - min loss over 1..6 GHz <= 1 dB at res_typ"}]
    variable report_hz {1e9 2.4e9 6e9}
}

proc att::limit {k} {variable limits; return [lindex [dict get $limits $k] 0]}

# subckt_pins: pin list of .subckt CELL in FILE (continuation lines joined).
proc att::subckt_pins {file cell} {
    set fh [open $file]; set txt [read $fh]; close $fh
    regsub -all {\n\+} $txt " " txt
    foreach line [split $txt \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)$" $line -> rest]} {
            set pins {}
            foreach p $rest {if {[string first = $p] < 0} {lappend pins $p}}
            return $pins
        }
    }
    error "$file: no .subckt $cell"
}

# call_line: X line calling CELL from FILE with p1 p2 on nodes p1 p2 and gnd
# on 0; any other pin (an extracted substrate node) also goes to 0.
proc att::call_line {file cell} {
    set pins [subckt_pins $file $cell]
    foreach need {p1 p2 gnd} {
        if {[lsearch -exact $pins $need] < 0} {error "$file: .subckt $cell lacks pin $need (has: $pins)"}
    }
    set nodes {}
    foreach p $pins {lappend nodes [expr {$p in {p1 p2} ? $p : 0}]}
    return "Xdut [join $nodes] $cell"
}

# run: one ngspice run; returns list of {f il rl}.
proc att::run {dir tag corner dut cell z0} {
    set fh [open [file join $::root benches att_tb_sparam.spice]]; set t [read $fh]; close $fh
    set out "att_${tag}_$corner.dat"
    set t [string map [list @CORNER@ $corner @DUT@ [file normalize $dut] \
        @CALL@ [call_line $dut $cell] @Z0@ $z0 @OUT@ $out @CELL@ $cell] $t]
    set deck [file join $dir "att_tb_sparam_${tag}_$corner.spice"]
    set fh [open $deck w]; puts -nonewline $fh $t; close $fh
    file delete -force [file join $dir $out]
    set log [file join $dir "att_${tag}_$corner.log"]
    if {[catch {exec sh -c "cd '$dir' && ngspice -b '[file tail $deck]' >'[file tail $log]' 2>&1"}]
        || ![file exists [file join $dir $out]]} {
        error "ngspice failed on $deck (see $log)"
    }
    set fh [open [file join $dir $out]]; set lines [split [string trim [read $fh]] \n]; close $fh
    set rows {}
    foreach l [lrange $lines 1 end] {
        lassign $l f il rl
        if {![string is double -strict $il] || $il ne $il} {error "$out: bad value '$l'"}
        lappend rows [list $f $il $rl]
    }
    if {[llength $rows] < 2} {error "$out: no data"}
    return $rows
}

# at: loss at frequency F [Hz], linear interpolation in ROWS.
proc att::at {rows f} {
    set prev {}
    foreach r $rows {
        if {[lindex $r 0] >= $f - 1.0} {
            if {$prev eq {} || abs([lindex $r 0] - $f) < 1.0} {return [lindex $r 1]}
            lassign $prev f0 y0; lassign $r f1 y1
            return [expr {$y0 + ($y1 - $y0) * ($f - $f0) / ($f1 - $f0)}]
        }
        set prev $r
    }
    error "frequency $f Hz outside the sweep"
}

proc att::main {argv} {
    set v [expr {[llength $argv] ? [lindex $argv 0] : "att9"}]
    set d [dr::variant::load [file join $::root variants $v.tcl]]
    if {![dict get $d attenuator]} {error "variant $v: key attenuator is 0, need 1 (T pad)"}
    set cell [dr::variant::cell $d]
    set z0   [dict get $d z0]
    set want [dict get $d atten_db]
    set b    [file join $::root build $v]
    set dir  [file join $b att]
    file mkdir $dir
    file copy -force [file join [dr::kit::root] libs.tech ngspice .spiceinit] [file join $dir .spiceinit]

    set hand [expr {[info exists ::env(ATT_DUT)] ? $::env(ATT_DUT) : [file join $b $cell.spice]}]
    if {![file exists $hand]} {error "missing $hand (run: make netlist VARIANT=$v)"}
    set duts [list hand $hand]
    set pex [file join $b $cell.pex.spice]
    if {[file exists $pex]} {lappend duts pex $pex} else {puts "note: no $pex, extracted netlist not checked"}

    variable report_hz
    set fails {}
    puts [format "%-5s %-8s %8s %8s %8s %8s %8s   (loss dB; flat = max-min 1..6 GHz; RL = worst return loss)" \
        dut corner IL@1G IL@2.4G IL@6G flat RL]
    foreach {tag dut} $duts {
        foreach corner [dict get $dr::spec::cond res_corners] {
            set rows [run $dir $tag $corner $dut $cell $z0]
            set ils {}; set rls {}
            foreach r $rows {lappend ils [lindex $r 1]; lappend rls [lindex $r 2]}
            set flat [expr {[tcl::mathfunc::max {*}$ils] - [tcl::mathfunc::min {*}$ils]}]
            set rl   [tcl::mathfunc::min {*}$rls]
            set l24  [at $rows 2.4e9]
            puts [format "%-5s %-8s %8.3f %8.3f %8.3f %8.4f %8.2f" $tag $corner \
                [at $rows 1e9] $l24 [at $rows 6e9] $flat $rl]
            set mloss [expr {[limit loss_tol] - abs($l24 - $want)}]
            set mflat [expr {[limit flat_max] - $flat}]
            set note [format "      margins: loss %+.3f dB (|IL-%.1f| <= %.1f), flat %+.3f dB (<= %.1f)" \
                $mloss $want [limit loss_tol] $mflat [limit flat_max]]
            puts $note
            if {$corner eq "res_typ"} {
                if {$mloss < 0} {lappend fails "$tag: loss at 2.4 GHz [format %.3f $l24] dB outside $want +- [limit loss_tol] dB"}
                if {$mflat < 0} {lappend fails "$tag: flatness [format %.3f $flat] dB above [limit flat_max] dB"}
            }
        }
    }
    if {[llength $fails]} {
        foreach f $fails {puts "FAIL $f"}
        return 1
    }
    puts "PASS att_check $v: loss and flatness within limits at res_typ"
    return 0
}

if {[catch {att::main $argv} rc]} {
    puts stderr "error: $rc"
    exit 2
}
exit $rc
