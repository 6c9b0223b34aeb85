# kind.tcl -- block kind `tap`: the charge-pump voltage doubler of
# "Embedded Built-In-Test Detection Circuit for Radio Frequency Systems and
# Circuits" (Fig. 2), N = 1..4 stages, as an RF power detector tap.
#
# Stage k (1..N):
#   C1_k  rf  -> a_k       top plate (TopMetal1) on rf: the Metal5 bottom plate,
#                          whose substrate parasitic is larger, stays off the CUT
#   M1_k  d=g=lo_k, s=a_k  clamp diode; lo_1 = gnd, lo_k = out_(k-1)
#   M2_k  d=g=a_k, s=out_k rectifying diode
#   C2_k  out_k -> gnd     top plate on out_k, bottom plate on gnd
# out_N is the pin `out`.  Body: gnd (tied) or the pin vbody of an isolated
# p-well, held at a voltage (forward) or fed a current (forward_i: the
# junctions set their own voltage, which follows the threshold over
# temperature; docs/sizing/tap.md section 5).

namespace eval dr::tap {
    # the key table (lib/variant.tcl explains the fields)
    variable keys {
        stages {type int min 1 max 4 unit "" why "doubler stages N (the specification: 1..4)"}
        w      {type real min 0.15 max 20.0 unit um why "diode W: sg13_lv_nmos wmin 0.15 um (kit generator); 20 um project cap"}
        l      {type real min 0.13 max 2.0 unit um why "diode L: sg13_lv_nmos lmin 0.13 um (kit generator); 2 um project cap"}
        nf     {type int min 1 max 1 unit "" default 1 why "fingers per diode: the layout draws one finger"}
        c1     {type real min 6.3 max 1350 unit fF alt c1 why "C1 value: the compiler draws a square plate (2..30 um, cap_cmim generator)"}
        c1_w   {type real min 2.0 max 30.0 unit um alt c1 why "C1 plate W: cap_cmim generator 2..30 um (deck Mim.a 1.14 um)"}
        c1_l   {type real min 2.0 max 30.0 unit um alt c1 why "C1 plate L: cap_cmim generator 2..30 um"}
        c2     {type real min 6.3 max 1350 unit fF alt c2 why "C2 value: the compiler draws a square plate (2..30 um)"}
        c2_w   {type real min 2.0 max 30.0 unit um alt c2 why "C2 plate W: cap_cmim generator 2..30 um"}
        c2_l   {type real min 2.0 max 30.0 unit um alt c2 why "C2 plate L: cap_cmim generator 2..30 um"}
        body   {type enum values {tied forward forward_i}
                why "diode body: substrate (tied), isolated p-well at a voltage (forward) or fed a current (forward_i)"}
        vbody  {type real min 0.0 max 0.7 unit V default 0.6 when {body forward}
                why "forward body bias: above 0.7 V the body junction current runs away"}
        replica {type int min 0 max 1 unit "" default 0
                why "1: an identical tap with its RF input grounded beside the sensing one (pin out_ref); the user reads out - out_ref, which removes the pedestal and its drift"}
        ibody  {type real min 5 max 100 unit nA default 30 when {body forward_i}
                why "body current per stage (docs/sizing/tap.md section 5): below 5 nA the junction stays off at 85 C, above 100 nA the pin needs more than 0.9 V at -40 C"}
        bias   {type enum values {diode gate} default diode
                why "diode: M1 and M2 diode-connected, their threshold sets the conduction; gate: the gate-biased doubler, a replica diode fed Iref sets both gates (docs/sizing/tap.md section 6)"}
        iref   {type real min 20 max 300 unit nA default 50 when {bias gate}
                why "reference current of the gate-biased doubler (docs/sizing/tap.md section 6): at 10 nA the slow corners settle in the whole 1 us limit (20 nA: 0.8 us at most), above 300 nA the replica leaves weak inversion"}
        cc_w   {type real min 2.0 max 10.0 unit um default 3.0 when {bias gate}
                why "square plate of Cc, which couples node a to M2's gate (cap_cmim generator minimum 2 um; docs/sizing/tap.md section 6)"}
        cd_w   {type real min 2.0 max 10.0 unit um default 4.0 when {bias gate}
                why "square plate of Cd, which holds the gate bias node at RF ground (docs/sizing/tap.md section 6)"}
        rg_l   {type real min 2.0 max 20.0 unit um default 12.0 when {bias gate}
                why "length of each of the two rhigh stripes (w 0.5 um, in series) that hold M2's gate at the bias: the cell's height bounds it (docs/sizing/tap.md section 6)"}
    }
    # each capacitor is given as a value or as a plate, never both
    variable alternatives {c1 {{c1} {c1_w c1_l}} c2 {{c2} {c2_w c2_l}}}
    variable plate_grid 0.01   ;# um: plate sizes the compiler chooses snap to 10 nm
    variable rg_w 0.5          ;# um: rhigh stripe width, the kit minimum (Rhi.a / generator wmin)
    variable rg_stripes 2      ;# rhigh stripes in series, drawn side by side in one guard ring
}

# gated: 1 when the tap of D is the gate-biased doubler (bias gate).
proc dr::tap::gated {d} {
    return [expr {[dict exists $d bias] && [dict get $d bias] eq "gate"}]
}

# check: the gate-biased doubler has its bodies on the substrate (no
# isolated p-well) and is built as a single tap of one stage; the
# multi-stage and replica forms of it are not drawn yet.
proc dr::tap::check {file d} {
    if {![gated $d]} return
    if {[dict get $d body] ne "tied"} {
        error "$file: key 'body' = '[dict get $d body]' set with bias gate, allowed tied (the gate-biased doubler's bodies sit on the substrate)"
    }
    if {[dict get $d stages] != 1} {
        error "$file: key 'stages' = '[dict get $d stages]' set with bias gate, allowed 1 (the multi-stage gate-biased tap is not built yet)"
    }
    if {[replica $d]} {
        error "$file: key 'replica' = '[dict get $d replica]' set with bias gate, allowed 0 (the gate-biased replica tap is not built yet)"
    }
}

# resolve: D with both spellings of each capacitor: the plate (c1_w, c1_l)
# and the drawn value c1 [fF] at cap_typ (area and perimeter terms of the
# kit's cmim model).  A value given in fF becomes the square plate nearest it.
proc dr::tap::resolve {d} {
    foreach c {c1 c2} {
        if {[dict exists $d $c]} {
            set side [plate_for [dict get $d $c]]
            dict set d ${c}_w $side
            dict set d ${c}_l $side
            dict set d ${c}_asked [dict get $d $c]
        }
        dict set d $c [cmim_fF [dict get $d ${c}_w] [dict get $d ${c}_l]]
    }
    return $d
}

# cmim_fF: capacitance [fF] of a W x L um cap_cmim plate at CORNER.
proc dr::tap::cmim_fF {w l {corner cap_typ}} {
    set c [expr {[dr::kit::cmim_area_fF $corner] * $w * $l + 2.0 * [dr::kit::cmim_perim_fF] * ($w + $l)}]
    return [format %.2f $c]
}

# plate_for: side [um] of the square plate whose capacitance is nearest C [fF].
proc dr::tap::plate_for {c} {
    set a [dr::kit::cmim_area_fF]; set p [dr::kit::cmim_perim_fF]
    # a s^2 + 4 p s - c = 0
    set s [expr {(-4.0 * $p + sqrt(16.0 * $p * $p + 4.0 * $a * $c)) / (2.0 * $a)}]
    set g $::dr::tap::plate_grid
    set s [expr {round($s / $g) * $g}]
    return [format %.2f [expr {min(max($s, 2.0), 30.0)}]]
}

# describe: one line naming the circuit (netlist header).
proc dr::tap::describe {d} {
    set r [expr {[dr::tap::replica $d] ? " with its RF-grounded replica" : ""}]
    if {[gated $d]} {
        return "DaisyRectifier [dict get $d stages]-stage gate-biased tap$r, Iref [dict get $d iref] nA from pin iref, C1 [dict get $d c1] fF, C2 [dict get $d c2] fF"
    }
    return "DaisyRectifier [dict get $d stages]-stage tap$r, body [dict get $d body], C1 [dict get $d c1] fF, C2 [dict get $d c2] fF"
}

# isolated: 1 when the diodes sit in an isolated p-well with its own pin
# vbody (body forward or forward_i), 0 when their body is the substrate.
proc dr::tap::isolated {d} {
    return [expr {[dict get $d body] ne "tied"}]
}

# replica: 1 when the cell of D has RF-grounded replicas (key replica).
proc dr::tap::replica {d} {
    return [expr {[dict exists $d replica] && [dict get $d replica]}]
}

# chains: the taps of the cell, {rf out body} each: the sensing tap (rf,
# out, vbody) and with replica 1 its RF-grounded twin (gnd, out_ref,
# vbody_ref).  Every tap has a body pin of its own (gnd when tied): a
# current-fed p-well shared by two taps would carry one tap's RF-driven
# junction current into the other's pedestal (docs/sizing/tap.md section 5).
proc dr::tap::chains {d} {
    set b [expr {[gated $d] ? "iref" : ([isolated $d] ? "vbody" : "gnd")}]
    set c [list [list rf out $b]]
    if {[dr::tap::replica $d]} {lappend c [list gnd out_ref [expr {$b eq "gnd" ? "gnd" : "${b}_ref"}]]}
    return $c
}

# chain_pins: the pin table of a cell whose taps are CHAINS: every tap's rf
# (unless grounded) and out, then gnd, then the body pins.
proc dr::tap::chain_pins {chains} {
    set p {}; set bodies {}
    foreach ch $chains {
        lassign $ch rf out body
        if {$rf ne "gnd"} {lappend p [list $rf input signal left]}
        lappend p [list $out output signal right]
        if {$body ne "gnd"} {lappend bodies [list $body inout power top]}
    }
    return [concat $p {{gnd inout ground bottom}} $bodies]
}

# pins: {name dir use side} of a tap.
proc dr::tap::pins {d} {
    return [chain_pins [chains $d]]
}

# body_pins: the body pins of the cell of D, in pin order.
proc dr::tap::body_pins {d} {
    return [lmap p [dr::pins::table $d] {expr {[lindex $p 2] eq "power" ? [lindex $p 0] : [continue]}}]
}

# body_source: the bench line that biases node NODE, on body pin PIN of D,
# at relative bias VREL (1.0 nominal): a voltage source (forward), a
# current source into the p-well (forward_i: ibody for every stage whose
# diodes sit on PIN), or 0 V on a node the cell lacks (tied).
proc dr::tap::body_source {d node vrel {pin vbody}} {
    set vrel [expr {$vrel * [dr::cond::bias_scale]}]
    if {[gated $d]} {return "Ib_$node 0 $node dc [format %.6g [expr {[dict get $d iref] * 1e-9 * $vrel}]]"}
    switch [dict get $d body] {
        forward   {return "Vb_$node $node 0 [expr {[dict get $d vbody] * $vrel}]"}
        forward_i {return "Ib_$node 0 $node dc [format %.6g [expr {[body_current $d $pin] * $vrel}]]"}
        default   {return "Vb_$node $node 0 0"}
    }
}

# body_current: the current [A] body pin PIN of D takes in forward_i mode:
# ibody per stage, for every stage whose diodes sit on PIN (two a stage).
proc dr::tap::body_current {d pin} {
    set n 0
    foreach r [dr::kind::call [dict get $d kind] devices $d] {
        lassign $r name model nodes
        if {[string match *mos $model] && [lindex $nodes 3] eq $pin} {incr n}
    }
    return [expr {[dict get $d ibody] * 1e-9 * $n / 2.0}]
}

# stage_devices: the records of an N-stage tap; SFX is appended to every
# device and internal net, RF/OUT/BODY name the tap's rf, out and body nets.
proc dr::tap::stage_devices {d {sfx ""} {rf rf} {out out} {body ""}} {
    if {[gated $d]} {return [gate_devices $d $sfx $rf $out [expr {$body eq "" ? "iref" : $body}]]}
    set n [dict get $d stages]
    if {$body eq ""} {set body [expr {[isolated $d] ? "vbody" : "gnd"}]}
    set mp [list w [dict get $d w] l [dict get $d l] ng [dict get $d nf]]
    set recs {}
    set lo gnd
    for {set k 1} {$k <= $n} {incr k} {
        set a "a${k}$sfx"
        set o [expr {$k == $n ? $out : "o${k}$sfx"}]
        lappend recs [list C1_$k$sfx cap_cmim [list $rf $a] [list w [dict get $d c1_w] l [dict get $d c1_l]]]
        lappend recs [list M1_$k$sfx sg13_lv_nmos [list $lo $lo $a $body] $mp]
        lappend recs [list M2_$k$sfx sg13_lv_nmos [list $a $a $o $body] $mp]
        lappend recs [list C2_$k$sfx cap_cmim [list $o gnd] [list w [dict get $d c2_w] l [dict get $d c2_l]]]
        set lo $o
    }
    return $recs
}

# gate_devices: the records of the gate-biased doubler (one stage; SFX,
# RF, OUT as stage_devices, VG the bias node, which is the pin the
# reference current enters).  M1 (a to gnd) has its gate on VG; M2 (a to
# out) has its gate g AC-coupled to a by Cc and held at VG through the
# rhigh stripes RG (in series through node r); MR, diode-connected and
# fed Iref, makes VG; Cd holds VG at RF ground.  Every body on gnd.
proc dr::tap::gate_devices {d sfx rf out vg} {
    variable rg_w
    set mp [list w [dict get $d w] l [dict get $d l] ng [dict get $d nf]]
    set a a1$sfx; set g g1$sfx; set r r1$sfx
    set rp [list w $rg_w l [dict get $d rg_l]]
    return [list \
        [list C1_1$sfx cap_cmim [list $rf $a] [list w [dict get $d c1_w] l [dict get $d c1_l]]] \
        [list M1_1$sfx sg13_lv_nmos [list gnd $vg $a gnd] $mp] \
        [list M2_1$sfx sg13_lv_nmos [list $a $g $out gnd] $mp] \
        [list CC_1$sfx cap_cmim [list $g $a] [list w [dict get $d cc_w] l [dict get $d cc_w]]] \
        [list RGA_1$sfx rhigh [list $vg $r gnd] $rp] \
        [list RGB_1$sfx rhigh [list $r $g gnd] $rp] \
        [list C2_1$sfx cap_cmim [list $out gnd] [list w [dict get $d c2_w] l [dict get $d c2_l]]] \
        [list MR$sfx sg13_lv_nmos [list $vg $vg gnd gnd] $mp] \
        [list CD$sfx cap_cmim [list $vg gnd] [list w [dict get $d cd_w] l [dict get $d cd_w]]]]
}

# devices: the records of every tap of the cell (chains; a replica's rf is
# gnd), suffixes "" and _r.
proc dr::tap::devices {d} {
    set recs {}
    foreach ch [chains $d] sfx [lrange {"" _r} 0 [expr {[llength [chains $d]] - 1}]] {
        lappend recs {*}[stage_devices $d $sfx {*}$ch]
    }
    return $recs
}

namespace eval dr::tap {
    # the behavioural model (blocks/tap/model/) and the planted fault of its
    # accuracy check (t_41 must see it fail): a threshold 0.1 V off, on the points that show it (pedestal and 0.3 V at 27 and -40 C)
    variable model_va daisy_tap.va
    # planted faults (lib/fault_spec.tcl): name {edits} bench row that must FAIL
    variable spec_faults {
        c1_tenth {{XC1_* w 0.3162} {XC1_* l 0.3162}} amplitude vout50
    }
    # planted layout faults (verify/faults.sh, planted by faults.tcl): name,
    # the check that must catch it (lvs, lvs-prop: a property error,
    # drc:RULE), and the spec row the extracted faulty cell must also fail
    # (amplitude bench; - for none)
    variable layout_faults {
        strap_open lvs       vout50
        out_short  lvs       vout50
        mim_close  drc:MIM.b -
        m2_width   lvs-prop  -
        via_rf     lvs       -
    }
    variable model_planted {vt0+=0.1 only=z27,a27_03,zm40,am40_03}
}

namespace eval dr::tap {
    # the diode-connected tap a gate-biased tap's datasheet is set beside
    variable gate_compare tap1_fwd
}

# datasheet_needs: the variants whose extracted results D's datasheet reads.
proc dr::tap::datasheet_needs {d} {
    return [expr {[gated $d] ? [list $::dr::tap::gate_compare] : {}}]
}

# model_none: why tap D has no behavioural model yet ("" when it has one):
# daisy_tap.va describes diode-connected stages, not the gate-biased ones.
proc dr::tap::model_none {d} {
    if {![gated $d]} {return ""}
    return "the gate-biased doubler's Verilog-A model (a weak-inversion device whose forward current the reference sets) is not written yet; daisy_tap.va describes diode-connected stages"
}

# spec_faults: the planted spec faults of tap D: a replica's RF input left
# on the RF (every replica C1's top plate moved from gnd to rf), which the
# reading's change must fail; the kind's c1_tenth for every other tap.
proc dr::tap::spec_faults {d} {
    if {[gated $d]} {
        # the rhigh stripes shorted: M2's gate back on the bias node, no
        # longer following node a; and the reference pin left open
        return [list r_short {{XM2_1 nodes {a1 g1 out gnd} {a1 iref out gnd}}} amplitude vout50 \
            iref_open {{bias 0}} amplitude vout50]
    }
    if {![replica $d]} {return $::dr::tap::spec_faults}
    set edits {}
    for {set k 1} {$k <= [dict get $d stages]} {incr k} {
        lappend edits [list XC1_${k}_r nodes [list gnd a${k}_r] [list rf a${k}_r]]
    }
    return [list replica_rf $edits {replica} vout50_ref]
}

source [file join [dr::kind::dir tap] spec.tcl]
