# build.tcl -- Magic entry script: draws the variant named by env VARIANT
# (variant file env VARIANT_FILE, default variants/$VARIANT.tcl) and writes
#   build/<v>/<cell>.gds  and the .mag files under build/<v>/mag/
# Run from the repo root:
#   VARIANT=tap1_fwd magic -dnull -noconsole -rcfile .../ihp-sg13g2.magicrc layout/build.tcl
# Any error prints one line "error: ..." and exits 1 (nothing half-written is
# left under the final names: the GDS is written to a temporary and renamed).

set root [pwd]
foreach f {rules kit variant netlist atten} {source [file join $root compiler lib $f.tcl]}
foreach f {rules lib stage tiler pair} {source [file join $root layout $f.tcl]}

# build_main: loads the variant, draws it, writes GDS and .mag files.
proc build_main {} {
    global root env
    if {![info exists env(VARIANT)]} {error "env VARIANT not set"}
    set v $env(VARIANT)
    set vf [expr {[info exists env(VARIANT_FILE)] ? $env(VARIANT_FILE) : "variants/$v.tcl"}]
    set d [dr::variant::load $vf]
    set v [dict get $d name]
    set cell [dr::variant::cell $d]
    set out [expr {[info exists env(OUT)] ? $env(OUT) : [file join $root build $v]}]
    set out [file normalize $out]
    file mkdir [file join $out mag]
    cd [file join $out mag]
    foreach f [glob -nocomplain *.mag] {file delete $f}
    load $cell
    set pins [dr::netlist::pins $d]
    if {[dict get $d attenuator]} {
        set af [file join $root layout atten.tcl]
        if {![file readable $af]} {error "layout/atten.tcl missing (attenuator variant $v)"}
        source $af
        if {[catch {dr::layout::atten_draw $d $cell} msg]} {error "atten_draw failed: $msg"}
    } elseif {[dict get $d pair]} {
        dr::layout::pair_cell $d $v $cell $pins
    } else {
        dr::layout::tap_cell $d $v $cell $pins
    }
    load $cell
    select top cell
    writeall force
    set tmp [file join $out $cell.tmp.gds]
    gds write $tmp
    # Magic does not write the rppd marker EXTBlock (111/0): add it (layout/atten.tcl)
    if {[dict get $d attenuator]} {dr::layout::gds_add_extblock $tmp}
    file rename -force $tmp [file join $out $cell.gds]
    set fh [open [file join $out geo.tcl] w]
    puts $fh "# geometry notes of $cell (um), written by layout/build.tcl"
    puts $fh [expr {[info exists ::dr::layout::geo] ? $::dr::layout::geo : ""}]
    close $fh
    puts "layout: wrote [file join $out $cell.gds]"
}

if {[catch {build_main} msg]} {
    puts stderr "error: $msg"
    exit 1
}
quit -noprompt
