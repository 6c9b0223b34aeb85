#!/usr/bin/env tclsh
# xschem.tcl -- xschem symbol and schematic of a variant, from its dict.
#   tclsh views/xschem.tcl sym VARIANT.tcl OUT.sym
#   tclsh views/xschem.tcl sch VARIANT.tcl OUT.sch
# The schematic places one kit symbol per record of dr::netlist::devices and
# names every device pin with a lab_pin, so it cannot drift from the
# hand-written netlist except through a bug that t_40_xschem_lvs catches.
# The symbol carries the cell's hand-written subcircuit in its
# spice_sym_def attribute: a user schematic that places the symbol netlists
# to the same circuit, wherever the symbol is copied (xschem emits the
# definition once, instead of descending into a schematic).
# Coordinates are xschem units (10 per grid step); sizes are written in um.

source [file join [file dirname [file dirname [file normalize [info script]]]] lib load.tcl]

namespace eval dr::xs {
    # version line every file starts with
    variable head "v {xschem version=3.4.7 file_version=1.2}\nG {}\n"
    variable pitch 200     ;# device column pitch
}

# ---------------------------------------------------------------------------
# pin_side: {side dir} of pin P of variant D on the symbol (the pin table;
# xschem's directions are in/out/inout).
proc dr::xs::pin_side {d p} {
    set dir [dict get {input in output out inout inout} [dr::pins::field $d $p dir]]
    return [list [dr::pins::field $d $p side] $dir]
}

# sym_def: the spice_sym_def attribute: the hand-written subcircuit, quoted
# for xschem (a '"' or '\' in it cannot be quoted and is an error).
proc dr::xs::sym_def {d} {
    set t [string trimright [dr::netlist::spice $d]]
    if {[regexp {["\\]} $t]} {error "xschem.tcl: the netlist of [dict get $d name] holds a quote or backslash"}
    return "spice_sym_def=\"[string map {\{ \\\{ \} \\\}} $t]\"\n"
}

# ---------------------------------------------------------------------------
# symbol: text of the cell's symbol; pins in the pin table order.
proc dr::xs::symbol {d} {
    variable head
    set cell [dr::variant::cell $d]
    set pins [dr::pins::names $d]
    set nl 0; set nr 0
    foreach p $pins {
        set s [lindex [pin_side $d $p] 0]
        if {$s eq "left"} {incr nl}
        if {$s eq "right"} {incr nr}
    }
    set h [expr {max($nl, $nr, 1) * 40 + 20}]   ;# box height
    set w 120                                   ;# box width
    set y0 [expr {-$h / 2}]
    set txt $head
    append txt "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\n"
    append txt "template=\"name=x1\"\n[sym_def $d]}\nV {}\nS {}\nE {}\n"
    append txt "B 4 -60 $y0 60 [expr {$y0 + $h}] {}\n"
    set il 0; set ir 0
    set lines {}
    foreach p $pins {
        lassign [pin_side $d $p] side dir
        switch $side {
            left   {set x -80; set y [expr {$y0 + 30 + 40 * $il}]; incr il
                    set lx -60; set ly $y; set tx -55; set tj 0}
            right  {set x 80;  set y [expr {$y0 + 30 + 40 * $ir}]; incr ir
                    set lx 60; set ly $y; set tx 55; set tj 1}
            top    {set x 0; set y [expr {$y0 - 20}]; set lx 0; set ly $y0
                    set tx 5; set tj 0}
            bottom {set x 0; set y [expr {$y0 + $h + 20}]; set lx 0
                    set ly [expr {$y0 + $h}]; set tx 5; set tj 0}
        }
        append txt "L 4 $x $y $lx $ly {}\n"
        append txt "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}]\
            [expr {$y + 2.5}] {name=$p dir=$dir}\n"
        set ty [expr {$side eq "top" ? $ly + 4 : ($side eq "bottom" ? $ly - 16 : $y - 6)}]
        append txt "T {$p} $tx $ty 0 $tj 0.2 0.2 {}\n"
    }
    append txt "T {@symname} -55 [expr {$y0 + $h + 5}] 0 0 0.2 0.2 {}\n"
    append txt "T {@name} -55 [expr {$y0 - 20}] 0 0 0.2 0.2 {}\n"
    return $txt
}

# ---------------------------------------------------------------------------
# attrs: instance attributes of one record in the kit symbol's syntax.
proc dr::xs::attrs {name model nodes par} {
    set a "name=$name"
    foreach {k src} [dict get [dr::netlist::model_of $model $name] xattrs] {
        switch -glob -- $src {
            um      {append a " $k=[dr::netlist::fmt_um [dict get $par $k]]"}
            plain   {append a " $k=[dict get $par $k]"}
            node:*  {append a " $k=[lindex $nodes [string range $src 5 end]]"}
            =*      {append a " $k=[string range $src 1 end]"}
            default {error "xschem.tcl: attribute source '$src' of $model unknown"}
        }
    }
    return $a
}

# ---------------------------------------------------------------------------
# schematic: text of the cell's schematic: top pins, one kit symbol per
# record, a lab_pin on every device terminal.
proc dr::xs::schematic {d} {
    variable head; variable pitch
    set txt "${head}K {}\nV {}\nS {}\nE {}\n"
    set i 0
    foreach p [dr::pins::names $d] {
        set dir [lindex [pin_side $d $p] 1]
        set sym [dict get {in ipin.sym out opin.sym inout iopin.sym} $dir]
        append txt "C {$sym} -200 [expr {-200 + 40 * $i}] 0 0 {name=p[incr i] lab=$p}\n"
    }
    set col 0
    foreach r [dr::netlist::devices $d] {
        lassign $r name model nodes par
        set k [dr::netlist::model_of $model $name]
        set x [expr {$col * $pitch}]
        append txt "C {[dict get $k xsym]} $x 0 0 0 {[attrs $name $model $nodes $par]}\n"
        set j 0
        foreach off [dict get $k xpins] net $nodes {
            if {$off eq ""} break
            lassign $off dx dy
            set flip [expr {$dx < 0 ? 0 : 1}]
            append txt "C {lab_pin.sym} [expr {$x + $dx}] [expr {$dy}] 0 $flip\
                {name=l${name}_[incr j] lab=$net}\n"
        }
        incr col
    }
    return $txt
}


proc dr::xs::main {argv} {
    lassign $argv what file out
    if {$out eq ""} {error "usage: xschem.tcl sym|sch VARIANT.tcl OUT"}
    set d [dr::variant::load $file]
    switch -- $what {
        sym {dr::io::write_atomic $out [symbol $d]}
        sch {dr::io::write_atomic $out [schematic $d]}
        default {error "unknown view '$what', allowed sym|sch"}
    }
}

if {[catch {dr::xs::main $argv} msg]} {
    puts stderr "error: $msg"
    exit 1
}
