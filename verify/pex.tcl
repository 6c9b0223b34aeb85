# pex.tcl -- Magic parasitic extraction of one variant (run in Magic batch
# from the repo root, env VARIANT_FILE): reads build/<v>/mag/dr_<v>.mag, extracts
# with parasitic capacitance (coupling and to substrate, no threshold), and
# writes build/<v>/dr_<v>.pex.spice: `.subckt dr_<v>` with the pins of
# the pin table in that order, devices as X-calls of the kit subcircuits
# (simulate with .lib cornerMOSlv.lib mos_tt and cornerCAP.lib cap_typ).
# Flat netlist in a canonical order (pex_canon); .ext intermediates and
# Magic's raw netlist stay in build/<v>/ext/.

set root [pwd]
source [file join $root lib load.tcl]
source [file join $root verify extract_flat.tcl]

# pex_canon: the extracted netlist TXT in a canonical order.  Magic emits the
# coupling capacitors in hash-table order (keyed by addresses, so it changes
# with address-space randomisation from run to run) and names them C0.. in
# that order; ngspice's result then moves with the element order (round-off
# of the matrix at reltol: 0.1 dB of extracted-gain error between two clean
# builds of tap1_tied).  Continuation lines are joined; comment and dot
# lines stay before/after the elements; devices (X) are sorted by their text
# after the name, capacitors (C) get their two nodes in sorted order and are
# sorted; both are renumbered X0.., C0.. in the new order.  Any other
# element letter is an error.
proc pex_canon {txt} {
    set lines {}
    foreach l [split [string trimright $txt \n] \n] {
        if {[string match +* $l] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string trimleft [string range $l 1 end]]"
        } else {
            lappend lines $l
        }
    }
    set head {}; set tail {}; set xs {}; set cs {}
    foreach l $lines {
        set f [regexp -all -inline {\S+} $l]
        switch -glob -- $l {
            X* {lappend xs [join [lrange $f 1 end]]}
            C* {lappend cs [join [concat [lsort [lrange $f 1 2]] [lrange $f 3 end]]]}
            "" - {[*.]*} {
                if {[llength $xs] + [llength $cs]} {lappend tail $l} else {lappend head $l}
            }
            default {error "pex: unexpected line in the extracted netlist: $l"}
        }
    }
    set out $head
    set i 0; foreach x [lsort $xs] {lappend out "X$i $x"; incr i}
    set i 0; foreach c [lsort $cs] {lappend out "C$i $c"; incr i}
    return "[join [concat $out $tail] \n]\n"
}

# pex_main: extraction and pin-order check; errors are one line.
proc pex_main {} {
    global root env
    set d [dr::variant::load $env(VARIANT_FILE)]
    set cell [dr::variant::cell $d]
    set b [file join $root build [dict get $d name]]
    # planted-fault runs: env MAG_DIR (the faulty .mag), EXT_DIR, OUT_NET
    set magdir [file normalize [expr {[info exists env(MAG_DIR)] ? $env(MAG_DIR) : [file join $b mag]}]]
    set outnet [file normalize [expr {[info exists env(OUT_NET)] ? $env(OUT_NET) : [file join $b $cell.pex.spice]}]]
    set pex [file normalize [expr {[info exists env(EXT_DIR)] ? $env(EXT_DIR) : [file join $b ext]}]]
    file mkdir $pex
    foreach f [glob -nocomplain -directory $pex *] {file delete $f}
    foreach f [glob -directory $magdir *.mag] {file copy -force $f $pex}
    cd $pex
    load $cell
    dr::pex::extract_flat $cell [file join $pex $cell.spice]
    # pin order check against the hand-written netlist
    set txt [pex_canon [dr::io::slurp [file join $pex $cell.spice]]]
    if {![regexp -line "^\\.subckt $cell (.*)$" $txt -> got]} {
        error "pex: no .subckt $cell in the extracted netlist"
    }
    set want [dr::pins::names $d]
    if {[string trim $got] ne [join $want]} {
        if {![info exists env(OUT_NET)]} {
            error "pex: extracted pins '[string trim $got]' differ from '$want'"
        }
        # a fault run: a pin the faulty layout lost becomes an open port
        set txt [regsub -line "^\.subckt $cell .*$" $txt ".subckt $cell [join $want]"]
        puts "pex: pins '[string trim $got]' padded to '$want' (open ports)"
    }
    dr::io::write_atomic $outnet $txt
    puts "pex: wrote $outnet"
}

if {[catch {pex_main} msg]} {
    puts stderr "error: $msg"
    exit 1
}
quit -noprompt
