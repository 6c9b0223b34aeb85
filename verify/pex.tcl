# pex.tcl -- Magic parasitic extraction of one variant (run in Magic batch
# from the repo root, env VARIANT_FILE): reads the GDS that the kit DRC and
# LVS signed off, build/<v>/dr_<v>.gds, extracts it (verify/extract_flat.tcl;
# capacitance, the sign-off netlist; PEX_MODE=rc adds resistance, compared
# on docs/extraction.md) and writes build/<v>/dr_<v>.pex.spice:
# `.subckt dr_<v>` with the pins of the pin table in that order, devices as
# X-calls of the kit subcircuits (simulate with .lib cornerMOSlv.lib mos_tt
# and cornerCAP.lib cap_typ).  Flat netlist in a canonical order
# (pex_canon); .ext, .sim and .res.ext intermediates and Magic's raw netlist
# stay in build/<v>/ext/.
# Env (planted-fault runs, the R+C comparison, tests): GDS (the layout
# to read), EXT_DIR, OUT_NET, PEX_MODE (c, the default, or rc).

set root [pwd]
source [file join $root lib load.tcl]
source [file join $root verify extract_flat.tcl]
source [file join $root verify ports.tcl]

# pex_canon: the extracted netlist TXT in a canonical order.  Magic emits the
# coupling capacitors in hash-table order (keyed by addresses, so it changes
# with address-space randomisation from run to run) and names them C0.. in
# that order; ngspice's result then moves with the element order (round-off
# of the matrix at reltol: 0.1 dB of extracted-gain error between two clean
# builds of tap1_tied).  Continuation lines are joined; comment and dot
# lines stay before/after the elements; devices (X) are sorted by their text
# after the name, resistors (R) and capacitors (C) get their two nodes in
# sorted order and are sorted; each letter is renumbered X0.., R0.., C0..
# in the new order.  Any other element letter is an error.
proc pex_canon {txt} {
    set head {}; set tail {}; set xs {}; set rs {}; set cs {}
    foreach l [dr::rcmerge::joined_lines $txt] {
        set f [regexp -all -inline {\S+} $l]
        switch -glob -- $l {
            X* {lappend xs [join [lrange $f 1 end]]}
            R* {lappend rs [join [concat [lsort [lrange $f 1 2]] [lrange $f 3 end]]]}
            C* {lappend cs [join [concat [lsort [lrange $f 1 2]] [lrange $f 3 end]]]}
            "" - {[*.]*} {
                if {[llength $xs] + [llength $rs] + [llength $cs]} {lappend tail $l} else {lappend head $l}
            }
            default {error "pex: unexpected line in the extracted netlist: $l"}
        }
    }
    set out $head
    set i 0; foreach x [lsort $xs] {lappend out "X$i $x"; incr i}
    set i 0; foreach r [lsort $rs] {lappend out "R$i $r"; incr i}
    set i 0; foreach c [lsort $cs] {lappend out "C$i $c"; incr i}
    return "[join [concat $out $tail] \n]\n"
}


# pex_main: extraction and pin-order check; errors are one line.
proc pex_main {} {
    global root env
    set d [dr::variant::load $env(VARIANT_FILE)]
    set cell [dr::variant::cell $d]
    set b [file join $root build [dict get $d name]]
    set gds [file normalize [expr {[info exists env(GDS)] ? $env(GDS) : [file join $b $cell.gds]}]]
    set outnet [file normalize [expr {[info exists env(OUT_NET)] ? $env(OUT_NET) : [file join $b $cell.pex.spice]}]]
    set pex [file normalize [expr {[info exists env(EXT_DIR)] ? $env(EXT_DIR) : [file join $b ext]}]]
    set mode [expr {[info exists env(PEX_MODE)] ? $env(PEX_MODE) : "c"}]
    if {![file readable $gds]} {error "pex: no layout $gds (make gds VARIANT=[dict get $d name])"}
    file mkdir $pex
    foreach f [glob -nocomplain -directory $pex *] {file delete $f}
    cd $pex
    puts "pex: read $gds"
    gds read $gds
    if {$cell ni [cellname list allcells]} {error "pex: no cell $cell in $gds"}
    load $cell
    dr::ports::in_table_order [dr::pins::names $d] pex
    dr::pex::extract_flat $cell [file join $pex $cell.spice] $mode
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
