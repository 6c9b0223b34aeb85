# layout_build.tcl -- Magic entry script: draws the variant of env
# VARIANT_FILE through its kind's `draw` hook (blocks/<kind>/layout.tcl) and
# writes build/<v>/<cell>.gds, the .mag files under build/<v>/mag/ and the
# geometry notes build/<v>/geo.tcl.  Run from the repository root:
#   VARIANT_FILE=variants/tap1_fwd.tcl magic -dnull -noconsole -rcfile <kit magicrc> lib/layout_build.tcl
# Env OUT replaces build/<v> (size sweeps, planted faults).  Any error prints
# one line "error: ..." and exits 1; the GDS is written to a temporary name
# and renamed, so nothing half-written is left under the final name.

source [file join [pwd] lib load.tcl]
source [file join [pwd] lib layout.tcl]

# build_main: loads the variant, draws it, writes GDS, .mag and geo.tcl.
proc build_main {} {
    global env
    if {![info exists env(VARIANT_FILE)]} {error "env VARIANT_FILE not set"}
    set d [dr::variant::load $env(VARIANT_FILE)]
    set kind [dict get $d kind]
    set cell [dr::variant::cell $d]
    set out [file normalize [expr {[info exists env(OUT)] ? $env(OUT) : [file join build [dict get $d name]]}]]
    dr::kind::source_part $kind layout/layout.tcl
    file mkdir [file join $out mag]
    cd [file join $out mag]
    foreach f [glob -nocomplain *.mag] {file delete $f}
    load $cell
    dr::kind::call $kind draw $d $cell [dr::pins::names $d]
    load $cell
    select top cell
    writeall force
    set tmp [file join $out $cell.tmp.gds]
    gds write $tmp
    if {[dr::kind::has $kind gds_post]} {dr::kind::call $kind gds_post $d $tmp}
    file rename -force $tmp [file join $out $cell.gds]
    dr::io::write_atomic [file join $out geo.tcl] \
        "# geometry notes of $cell (um), written by lib/layout_build.tcl\n$::dr::layout::geo\n"
    puts "layout: wrote [file join $out $cell.gds]"
}

if {[catch {build_main} msg]} {
    puts stderr "error: $msg"
    exit 1
}
quit -noprompt
