# bodymode.tcl -- the bodymode bench (kind tap): the two body drives side
# by side over temperature (mos_tt, cap_typ): the variant's bias current and
# the fixed voltage of body forward (the kind's vbody default), pedestal and
# output change at the reference amplitude.  Only a single-stage tap in an
# isolated p-well without a replica runs it (the datasheet of tap1_fwd
# carries the comparison); every other cell runs no deck.

namespace eval dr::tap {}

# bodymode_drives: {label d} of the two drives of D (its own bias and the
# other drive at the kind's default), or none.
proc dr::tap::bodymode_drives {d} {
    if {[dict get $d kind] ne "tap" || ![isolated $d] || [dict get $d stages] != 1 || [replica $d]} {return {}}
    set vb [expr {[dict exists $d vbody] ? [dict get $d vbody] : [dict get [dict get $::dr::tap::keys vbody] default]}]
    set ib [expr {[dict exists $d ibody] ? [dict get $d ibody] : [dict get [dict get $::dr::tap::keys ibody] default]}]
    return [list current [dict remove [dict replace $d body forward_i ibody $ib] vbody] \
        voltage [dict remove [dict replace $d body forward vbody $vb] ibody]]
}

proc dr::tap::decks_bodymode {ctx} {
    set r {}
    set amps [list [dict get $::dr::tap::cond amp_ref_v]]
    foreach {label dd} [bodymode_drives [dict get $ctx d]] {
        foreach t [dr::cond::get temps_c] {
            set c [dr::bench::corner mos_tt cap_typ res_typ 1.0 $t]
            set extra [dict merge [tran_windows $ctx] [dict create AMPS $amps]]
            lappend r [deck [dict replace $ctx d $dd] bodymode_$label tap_tb_amplitude.spice $c $extra]
        }
    }
    return $r
}

proc dr::tap::parse_bodymode {ctx decks} {
    set d [dict create]
    foreach e $decks {
        lassign $e - deck c
        regexp {bodymode_([a-z]+)_} [file tail $deck] -> label
        lassign [curve_of $deck] ped curve
        set vb [lsearch -inline -index 0 [dr::ngspice::res_lines $deck] vb]
        dict set d $label [dict get $c temp] [dict create ped $ped change [lindex $curve 0 1] vbody [dr::ngspice::num [lindex $vb 1]]]
    }
    return $d
}
