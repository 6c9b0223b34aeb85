# fault_edit.tcl -- Magic script: plants layout fault env FAULT into a copy of
# a good variant's .mag files (env DIR holds the copy, env GEO the geometry
# notes build/<v>/geo.tcl) and writes DIR/dr_<v>.gds.  Faults:
#   strap_open  erase the Metal1 body-bias strap (p-well ring -> vbody)
#   out_short   Metal5 from the out via stack up to the C2 bottom plate (gnd)
#   mim_close   C2 moved left until its MIM is closer to C1's than MIM.b
#   m2_width    M2 regenerated 0.2 um wider (same centre, same wiring)
#   via_rf      via2 of the a node stack removed (C1 bottom plate cut off)

set fault $env(FAULT)
set fh [open $env(GEO)]; set geo [read $fh]; close $fh
set geo [lindex [split $geo \n] 1]
cd $env(DIR)
set top $env(CELL)

proc r {key} {return [dict get $::geo $key]}
proc bxr {x1 y1 x2 y2} {box ${x1}um ${y1}um ${x2}um ${y2}um}

if {[catch {
    load $top
    switch -- $fault {
        strap_open {
            load [r top_cell]
            lassign [r strap] x1 y1 x2 y2
            bxr $x1 [expr {$y1 + 0.4}] $x2 [expr {$y2 - 0.4}]
            erase metal1
        }
        out_short {
            load [r stage_cell]
            lassign [r out_m5] x1 y1 x2 y2
            lassign [r c2_ll] cx cy
            bxr $x1 $y2 $x2 [expr {$cy + 1.0}]
            paint metal5
        }
        mim_close {
            load [r stage_cell]
            select cell C2
            move w 1.0um
        }
        m2_width {
            load [r stage_cell]
            select cell M2
            delete
            lassign [r m2_ll] x y
            set w [expr {[r w] + 0.2}]
            bxr $x [expr {$y - 0.1}] $x [expr {$y - 0.1}]
            magic::gencell sg13g2::sg13_lv_nmos M2 w $w l [dict get $::geo l] nf 1 m 1 viagate 0 botc 0 guard 0
        }
        via_rf {
            load [r stage_cell]
            lassign [r a_via] x1 y1 x2 y2
            bxr $x1 $y1 $x2 $y2
            erase via2
        }
        default {error "unknown fault '$fault'"}
    }
    load $top
    select top cell
    writeall force
    gds write $top.gds
} msg]} {
    puts stderr "error: fault $fault: $msg"
    exit 1
}
quit -noprompt
