# fault_plant.tcl -- Magic script: plants layout fault env FAULT into the copy
# of a good variant's .mag files in env DIR through the kind's hook
# plant_<fault> (blocks/<kind>/faults.tcl), with the geometry notes env GEO
# (build/<v>/geo.tcl), and writes DIR/<cell>.gds.
#   VARIANT_FILE=... FAULT=... DIR=... GEO=... magic ... lib/fault_plant.tcl

source [file join [pwd] lib load.tcl]
source [file join [pwd] lib layout.tcl]

proc plant_main {} {
    set d [dr::variant::load $::env(VARIANT_FILE)]
    set kind [dict get $d kind]
    set top [dr::variant::cell $d]
    set geo [lindex [split [dr::io::slurp $::env(GEO)] \n] 1]
    dr::kind::source_part $kind layout/layout.tcl
    dr::kind::source_part $kind faults.tcl
    cd $::env(DIR)
    load $top
    dr::kind::call $kind plant_$::env(FAULT) $geo
    load $top
    select top cell
    writeall force
    gds write $top.gds
}

if {[catch plant_main msg]} {
    puts stderr "error: fault $::env(FAULT): $msg"
    exit 1
}
quit -noprompt
