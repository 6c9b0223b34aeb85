# subpex.tcl -- Magic script: extracts one subcell of a built loopback
# (env MAG_DIR: the .mag files, CELL: the subcell, PTS: its port points as a
# Tcl dict name {x y} in um, WORK: the run folder, OUT: the netlist) with
# its ports labelled, in the order of PTS, in this session only (the .mag files stay untouched):
# the model fit of the loopback fits each part on its own extraction.
#   MAG_DIR=... CELL=... PTS=... WORK=... OUT=... magic ... subpex.tcl

source [file join [pwd] verify extract_flat.tcl]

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
    dr::pex::extract_flat $env(CELL) $env(OUT)
}

if {[catch {subpex_main} msg]} {
    puts stderr "error: subpex: $msg"
    exit 1
}
quit -noprompt
