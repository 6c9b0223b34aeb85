# subpex.tcl -- Magic script: extracts one subcell of a built loopback
# (env MAG_DIR: the .mag files, CELL: the subcell, PTS: its port points as a
# Tcl dict name {x y} in um, WORK: the run folder, OUT: the netlist) with
# its ports labelled, in the order of PTS, in this session only (the .mag files stay untouched):
# the model fit of the loopback fits each part on its own extraction.
#   MAG_DIR=... CELL=... PTS=... WORK=... OUT=... magic ... subpex.tcl

proc subpex_main {} {
    global env
    file mkdir $env(WORK)
    foreach f [glob -directory $env(MAG_DIR) *.mag] {file copy -force $f $env(WORK)}
    cd $env(WORK)
    load $env(CELL)
    foreach {name pt} $env(PTS) {
        lassign $pt x y
        box ${x}um ${y}um ${x}um ${y}um
        label $name c metal2
        port make
    }
    select top cell
    flatten $env(CELL)_flat
    load $env(CELL)_flat
    cellname delete $env(CELL)
    cellname rename $env(CELL)_flat $env(CELL)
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
    ext2spice -o $env(OUT)
}

if {[catch {subpex_main} msg]} {
    puts stderr "error: subpex: $msg"
    exit 1
}
quit -noprompt
