# area_lib.tcl -- the area rows shared by docs/area.md (verify/area_table.tcl)
# and tests/t_22_layout_area: one dict per variant
#   v kind(tap|pair|atten) body n area(um^2 or "") w h limit(um^2)
# limit = spec/spec.tcl row area limit per tap (the pair holds two taps).

proc area_rows {root} {
    set alim [dict get $::dr::spec::rows area limit]
    set rows {}
    foreach f [lsort [glob [file join $root variants *.tcl]]] {
        set d [dr::variant::load $f]
        set v [dict get $d name]
        set kind [expr {[dict get $d attenuator] ? "atten" : ([dict get $d pair] ? "pair" : "tap")}]
        set area ""; set w ""; set h ""
        set af [file join $root build $v area.txt]
        if {[file readable $af]} {
            set fh [open $af]; lassign [read $fh] area w h; close $fh
        }
        set ntap [expr {$kind eq "pair" ? 2 : 1}]
        lappend rows [dict create v $v kind $kind body [dict get $d body] \
            n [dict get $d stages] area $area w $w h $h limit [expr {$ntap * $alim}]]
    }
    return $rows
}
