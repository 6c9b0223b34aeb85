# lef.tcl -- LEF abstract of a variant, run by Magic:
#   VARIANT_FILE=variants/<v>.tcl magic -dnull -noconsole -rcfile <kit magicrc> views/lef.tcl </dev/null
# Reads build/<v>/dr_<v>.gds, sets class (direction) and use of every port
# from the variant's pin table (lib/pins.tcl), writes build/<v>/dr_<v>.lef
# with `lef write -hide`.
# ORIGIN: Magic writes ORIGIN = -(lower-left of the cell bbox), so the macro's
# placement corner is the bbox lower-left and the GDS lines up unchanged.

source [file join [pwd] lib load.tcl]
source [file join [pwd] verify ports.tcl]

proc lef_main {} {
    if {![info exists ::env(VARIANT_FILE)]} {error "lef.tcl: VARIANT_FILE not set"}
    set d [dr::variant::load $::env(VARIANT_FILE)]
    set v [dict get $d name]
    set cell [dr::variant::cell $d]
    set gds build/$v/$cell.gds
    if {![file exists $gds]} {error "lef.tcl: missing $gds (make gds VARIANT=$v)"}
    gds read $gds
    load $cell
    box 0 0 0 0
    # a GDS written through KLayout (att9: EXTBlock added) keeps the pin
    # labels but not Magic's port flags, and the reader numbers the ports
    # it finds in its own order: every pin label becomes its table's port
    dr::ports::in_table_order [dr::pins::names $d] lef.tcl
    # Magic's own bbox of a KLayout-written GDS can exceed the GDS one (att9:
    # the rppd's derived layers): LEF_BBOX (um, llx lly urx ury, read from the
    # GDS by mk/views.mk) fixes the abstract to the GDS bbox
    if {[info exists ::env(LEF_BBOX)] && [llength $::env(LEF_BBOX)] == 4} {
        box values {*}[lmap c $::env(LEF_BBOX) {string cat $c um}]
        property FIXED_BBOX [box values]
        box 0 0 0 0
    }
    set n 0
    for {set i [port first]} {$i <= [port last] && $i > 0} {incr i} {
        set name [port $i name]
        if {$name eq ""} continue
        set c [dr::pins::field $d $name dir]
        set u [dr::pins::field $d $name use]
        findlabel $name
        port class $c
        port use $u
        incr n
    }
    if {$n == 0} {error "lef.tcl: $cell has no ports"}
    set tmp build/$v/$cell.lef.tmp
    lef write $tmp -hide
    file rename -force $tmp build/$v/$cell.lef
    puts "lef.tcl: wrote build/$v/$cell.lef ($n pins)"
}

if {[catch lef_main msg]} {
    puts "error: $msg"
    quit -noprompt
    exit 1
}
quit -noprompt
