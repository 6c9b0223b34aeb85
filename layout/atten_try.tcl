# atten_try.tcl -- stand-alone driver for dr::layout::atten_draw (until
# layout/build.tcl exists).  Run from the repo root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/atten_try.tcl </dev/null
# Env: ATT_VARIANT (default att9), ATT_VARIANT_FILE (a variant file elsewhere,
# written into build/<ATT_VARIANT>/try/), ATT_PEX=1 also writes a Magic extraction.
# Writes build/<v>/try/: dr_<v>.gds, *.mag, dr_<v>.magdrc (Magic DRC count),
# and with ATT_PEX=1 dr_<v>.try.pex.spice.

set root [pwd]
foreach f {rules kit variant atten netlist} {source [file join $root compiler lib $f.tcl]}
source [file join $root layout atten.tcl]

proc try_main {root} {
    set v [expr {[info exists ::env(ATT_VARIANT)] ? $::env(ATT_VARIANT) : "att9"}]
    set vf [expr {[info exists ::env(ATT_VARIANT_FILE)] ? $::env(ATT_VARIANT_FILE) : [file join $root variants $v.tcl]}]
    set d [dr::variant::load $vf]
    set cell [dr::variant::cell $d]
    set out [file join $root build $v try]
    file mkdir $out
    cd $out
    foreach f [glob -nocomplain *.mag] {file delete $f}
    cellname create $cell
    load $cell
    set bb [dr::layout::atten_draw $d $cell]
    select top cell
    drc check
    drc catchup
    set n [drc list count total]
    set fh [open $cell.magdrc w]; puts $fh "magic_drc_errors $n"; close $fh
    puts "atten_try: $cell bbox $bb um, Magic DRC errors: $n"
    writeall force
    gds write $cell.gds
    puts "atten_try: EXTBlock shapes added: [dr::layout::gds_add_extblock $cell.gds]"
    if {[info exists ::env(ATT_PEX)] && $::env(ATT_PEX)} {
        # extraction in a fresh Magic from the saved .mag files: extracting in
        # this session (after gencell + DRC) dropped the rppd devices
        set fh [open try_pex.tcl w]
        puts $fh "load $cell\nextract all\next2spice hierarchy off\next2spice subcircuit top on\next2spice format ngspice"
        puts $fh "ext2spice cthresh 0\next2spice rthresh 0\next2spice -o $cell.try.pex.spice\nquit -noprompt"
        close $fh
        exec magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
            try_pex.tcl </dev/null >@ stdout 2>@ stderr
    }
}
if {[catch {try_main $root} msg]} {puts stderr "atten_try: $msg"}
quit -noprompt
