#!/usr/bin/env tclsh
# user_sch.tcl -- writes the xschem schematic a user would draw around a
# DaisyRectifier symbol: the symbol at the origin, its pins named by
# lab_pin (rf -> rfin, gnd -> GND, every other pin by its own name), a sine
# source of 50 mV peak at 2.4 GHz behind 50 ohm on rfin, 10 Mohm || 100 fF
# on every output, 0.6 V on vbody, and the kit model lines with an
# `.include bench.ctl` in a code block.
#   tclsh tests/lib/user_sch.tcl SYMREF SYMFILE OUT.sch
# SYMREF: how the schematic names the symbol; SYMFILE: the symbol, read for
# its pin names and positions.
lassign $argv symref symfile out
set fh [open $symfile]; set sym [read $fh]; close $fh
set pins {}
foreach line [split $sym \n] {
    if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)} $line -> x1 y1 x2 y2 p]} {
        dict set pins $p [list [expr {round(($x1 + $x2) / 2.0)}] [expr {round(($y1 + $y2) / 2.0)}]]
    }
}
set t "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
append t "C {$symref} 0 0 0 0 {name=x1}\n"
set k 0
set outs {}
foreach {p xy} $pins {
    lassign $xy x y
    set net [dict get [dict merge [dict create $p $p] {rf rfin gnd GND}] $p]
    if {[string match out* $p]} {lappend outs $p}
    set sym [expr {$net eq "GND" ? "gnd.sym" : "lab_pin.sym"}]
    append t "C {$sym} $x $y 0 [expr {$x > 0}] {name=lx[incr k] lab=$net}\n"
}
# two-terminal parts: pins at (0,-30) and (0,30) of each symbol
proc two {sym x attrs top bot} {
    global t k
    append t "C {$sym} $x 300 0 0 {$attrs}\n"
    append t "C {lab_pin.sym} $x 270 0 0 {name=ly[incr k] lab=$top}\n"
    append t "C {[expr {$bot eq "GND" ? "gnd.sym" : "lab_pin.sym"}]} $x 330 0 0 {name=ly[incr k] lab=$bot}\n"
}
two vsource.sym -400 {name=Vrf value="dc 0 sin(0 0.05 2.4e9)"} src GND
two res.sym -200 {name=Rs value=50 m=1} src rfin
if {[dict exists $pins vbody]} {two vsource.sym 0 {name=Vb value=0.6} vbody GND}
set x 200
foreach o $outs {
    two res.sym $x "name=Rl_$o value=10e6 m=1" $o GND
    two capa.sym [incr x 200] "name=Cl_$o value=100e-15 m=1" $o GND
    incr x 200
}
append t "C {code_shown.sym} -400 500 0 0 {name=MODELS only_toplevel=true\nformat=\"tcleval( @value )\"\nvalue=\".lib cornerMOSlv.lib mos_tt\n.lib cornerCAP.lib cap_typ\n.lib cornerRES.lib res_typ\n.include bench.ctl\"}\n"
set fh [open $out w]; puts -nonewline $fh $t; close $fh
