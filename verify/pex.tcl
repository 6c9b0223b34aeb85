# pex.tcl -- Magic parasitic extraction of one variant (run in Magic batch
# from the repo root, env VARIANT): reads build/<v>/mag/dr_<v>.mag, extracts
# with parasitic capacitance (coupling and to substrate, no threshold), and
# writes build/<v>/dr_<v>.pex.spice: `.subckt dr_<v>` with the pins of
# dr::netlist::pins in that order, devices as X-calls of the kit subcircuits
# (simulate with .lib cornerMOSlv.lib mos_tt and cornerCAP.lib cap_typ).
# Flat netlist; .ext intermediates stay in build/<v>/ext/.

set root [pwd]
foreach f {rules kit variant netlist atten} {source [file join $root compiler lib $f.tcl]}

# pex_main: extraction and pin-order check; errors are one line.
proc pex_main {} {
    global root env
    set v $env(VARIANT)
    set vf [expr {[info exists env(VARIANT_FILE)] ? $env(VARIANT_FILE) : "variants/$v.tcl"}]
    set d [dr::variant::load $vf]
    set cell [dr::variant::cell $d]
    set b [file join $root build $v]
    # planted-fault runs: env MAG_DIR (the faulty .mag), EXT_DIR, OUT_NET
    set magdir [file normalize [expr {[info exists env(MAG_DIR)] ? $env(MAG_DIR) : [file join $b mag]}]]
    set outnet [file normalize [expr {[info exists env(OUT_NET)] ? $env(OUT_NET) : [file join $b $cell.pex.spice]}]]
    set pex [file normalize [expr {[info exists env(EXT_DIR)] ? $env(EXT_DIR) : [file join $b ext]}]]
    file mkdir $pex
    foreach f [glob -nocomplain -directory $pex *] {file delete $f}
    foreach f [glob -directory $magdir *.mag] {file copy -force $f $pex}
    cd $pex
    # flatten first: Magic extracts the isolated p-well body only when the
    # devices and the well are in one cell
    load $cell
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat
    cellname delete $cell
    cellname rename ${cell}_flat $cell
    select top cell
    extract style ngspice()
    extract do capacitance
    extract do coupling
    extract do adjust
    extract all
    ext2spice lvs
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice hierarchy off
    ext2spice scale off
    ext2spice subcircuit top on
    ext2spice -o [file join $pex $cell.spice]
    # pin order check against the hand-written netlist
    set fh [open [file join $pex $cell.spice]]; set txt [read $fh]; close $fh
    if {![regexp -line "^\\.subckt $cell (.*)$" $txt -> got]} {
        error "pex: no .subckt $cell in the extracted netlist"
    }
    set want [dr::netlist::pins $d]
    if {[string trim $got] ne [join $want]} {
        if {![info exists env(OUT_NET)]} {
            error "pex: extracted pins '[string trim $got]' differ from '$want'"
        }
        # a fault run: a pin the faulty layout lost becomes an open port
        set txt [regsub -line "^\.subckt $cell .*$" $txt ".subckt $cell [join $want]"]
        set fh [open [file join $pex $cell.spice] w]; puts -nonewline $fh $txt; close $fh
        puts "pex: pins '[string trim $got]' padded to '$want' (open ports)"
    }
    file copy -force [file join $pex $cell.spice] $outnet
    puts "pex: wrote $outnet"
}

if {[catch {pex_main} msg]} {
    puts stderr "error: $msg"
    exit 1
}
quit -noprompt
