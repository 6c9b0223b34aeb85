# faults.tcl -- the harvester's planted layout faults (run in Magic by
# lib/fault_plant.tcl on a copy of the good variant's .mag files; GEO is the
# geometry notes build/<v>/geo.tcl).  The list and the checks that must
# catch each is `layout_faults` in kind.tcl.

namespace eval dr::harvest {}

# plant_c2_gone: the hold capacitor C2 deleted from the stage leaf (the
# fault variant harvest1 has one stage, so exactly one hold capacitor goes;
# its top-plate strap and gnd tab stay, as a forgotten instance leaves them).
proc dr::harvest::plant_c2_gone {geo} {
    if {![dict exists $geo stage_cell]} {error "geometry note 'stage_cell' missing"}
    load [dict get $geo stage_cell]
    select cell C2
    if {[llength [what -list]] == 0 && [select bbox] eq ""} {error "no instance C2 in the stage cell"}
    delete
}
