# datasheet_bias.tcl -- the tap's datasheet sections on the body bias and on
# the replica: the bias each body pin takes and the voltage its source
# must allow, the two body drives side by side over temperature, how to
# read a replica tap, and the gain of a stage from four readings.

namespace eval dr::tap {
    namespace path ::dr::json
}

# ds_body: the body pins, the bias each takes, the supply current and the
# pin voltage over the bench corners (forward_i), and the comparison of the
# two drives over temperature where the bodymode bench ran.
proc dr::tap::ds_body {d dir} {
    if {![isolated $d]} {return ""}
    set t "## Body bias\n\n"
    if {[dict get $d body] eq "forward"} {
        return "${t}Every body pin is held at [dict get $d vbody] V by the user's supply.\n\n[ds_bodymode $dir]"
    }
    set amp [dr::bench::read_dat $dir amplitude]
    set vbs [dict values [dict get $amp vbody]]
    append t "Every body pin takes a current of its own from the user's current source (one per pin: a\n"
    append t "p-well shared by two taps would carry one tap's RF-driven junction current into the other's\n"
    append t "pedestal). The current is the cell's whole supply current.\n\n"
    append t [dr::ds::row {{Body pin} Stages {Current [nA]}}] [dr::ds::row {--- --- ---}]
    set total 0.0
    foreach p [body_pins $d] {
        set i [body_current $d $p]
        set total [expr {$total + $i}]
        append t [dr::ds::row [list $p [expr {round($i / ([dict get $d ibody] * 1e-9))}] [dr::ds::sig4 [expr {$i * 1e9}]]]]
    }
    append t "\nSupply current: [dr::ds::sig4 [expr {$total * 1e9}]] nA in all. Voltage of the body pin over the bench\n"
    append t "corners (the compliance the source must allow, bias at its tolerance): [dr::ds::sig4 [tcl::mathfunc::min {*}$vbs]] to\n"
    append t "[dr::ds::sig4 [tcl::mathfunc::max {*}$vbs]] V (spec row vbody_pin).\n\n"
    return "$t[ds_bodymode $dir]"
}

# ds_bodymode: the two body drives over temperature (bodymode bench, mos_tt).
proc dr::tap::ds_bodymode {dir} {
    set dat [dr::bench::read_dat $dir bodymode]
    if {![dict exists $dat current]} {return ""}
    set vb [dict get [dict get $::dr::tap::keys vbody] default]
    set t "### The two body drives side by side\n\nmos_tt, cap_typ; output change at [dict get $::dr::tap::cond amp_ref_v] V peak against zero RF; pedestal = zero-RF output.\n\n"
    append t [dr::ds::row [list {Temp [C]} {Current-fed: body pin [V]} {pedestal [mV]} {change [mV]} "$vb V body: pedestal \[mV\]" {change [mV]}]]
    append t [dr::ds::row {--- --- --- --- --- ---}]
    foreach tc [lsort -real [dict keys [dict get $dat current]]] {
        set i [dict get $dat current $tc]; set v [dict get $dat voltage $tc]
        append t [dr::ds::row [list $tc [dr::ds::sig4 [dict get $i vbody]] \
            {*}[lmap x [list [dict get $i ped] [dict get $i change] [dict get $v ped] [dict get $v change]] {dr::ds::sig4 [expr {$x * 1e3}]}]]]
    }
    return "$t\n"
}

# ds_replica: how to read a replica tap, and its residual pedestal.
proc dr::tap::ds_replica {d dir} {
    if {![dr::tap::replica $d]} {return ""}
    set r [dr::bench::read_dat $dir replica]
    set t "## Reading a replica tap\n\n"
    append t "1. With the RF off (once, after power-up), read Z = out - out_ref.\n"
    append t "2. With the RF on, read V = out - out_ref. The output change is V - Z; convert it with the table of\n"
    append t "   \"Reading the DC voltmeter\". The replica follows the pedestal as the die's temperature moves, so Z\n"
    append t "   need not be read again; without step 1 the residual below stays in the reading.\n\n"
    append t "Residual pedestal (fixed-seed Monte Carlo, [dict get $r mc_states] states per temperature, mos_tt) and the pedestal the replica removes:\n\n"
    append t [dr::ds::row {Corner {Sensing pedestal, mean [mV]} {Residual abs(mean) + 3 sigma [mV]} {Rejection [dB]}}] [dr::ds::row {--- --- --- ---}]
    dict for {n res} [dict get $r resid_mc_v] {
        append t [dr::ds::row [list $n [dr::ds::sig4 [expr {[dict get $r ped_mc_v $n] * 1e3}]] [dr::ds::sig4 [expr {$res * 1e3}]] [format %.1f [dict get $r reject_db $n]]]]
    }
    return "$t\n"
}

# ds_gain_four: the gain of a stage from the four readings of a pair of
# replica taps, with the worked example of the gain bench's typical corner.
proc dr::tap::ds_gain_four {d dir} {
    if {[dict get $d kind] ne "pair" || ![dr::tap::replica $d]} {return ""}
    set g [dr::bench::read_dat $dir gain]
    set n [dr::bench::typical_name]
    lassign [dict get $g change $n] ca cb
    lassign [dict get $g amp_extracted $n] aa ab
    set t "## Gain of a stage from four voltmeter readings\n\n"
    append t "Tap a at the stage input, tap b at its output, each beside its RF-grounded replica.\n\n"
    append t "1. RF off: read Za = out_a - out_ref_a and Zb = out_b - out_ref_b.\n"
    append t "2. RF on: read Va = out_a - out_ref_a and Vb = out_b - out_ref_b.\n"
    append t "3. Changes: dVa = Va - Za, dVb = Vb - Zb.\n"
    append t "4. Amplitudes: Aa and Ab from the table \"Reading the DC voltmeter\" (typical, 27 C), log-log\n"
    append t "   interpolation between its rows; the same table at every temperature (spec row gain_err_t27).\n"
    append t "5. Gain = 20 log10(Ab / Aa) dB.\n\n"
    append t "Worked example (gain bench, typical corner): dVa = [dr::ds::sig4 [expr {$ca * 1e3}]] mV -> Aa = [dr::ds::sig4 [expr {$aa * 1e3}]] mV peak;\n"
    append t "dVb = [dr::ds::sig4 [expr {$cb * 1e3}]] mV -> Ab = [dr::ds::sig4 [expr {$ab * 1e3}]] mV peak; gain = [format %.2f [dict get $g gain_extracted $n]] dB\n"
    append t "against the stage's true gain [format %.2f [dict get $g gain_ac $n]] dB (small-signal S21 of the bench).\n\n"
    return $t
}

# plot_bodymode: pedestal and output change against temperature for the
# two body drives ("" where the bodymode bench did not run).
proc dr::tap::plot_bodymode {v dir} {
    set dat [dr::bench::read_dat $dir bodymode]
    if {![dict exists $dat current]} {return {}}
    set ser {}
    foreach {mode label} [list current "current-fed" voltage "[dict get [dict get $::dr::tap::keys vbody] default] V body"] {
        set ts [lsort -real [dict keys [dict get $dat $mode]]]
        foreach fig {change ped} style {o- s--} name {"output change" "pedestal"} {
            lappend ser [obj name [str "$label: $name"] style [str $style] x [nums $ts] \
                y [nums [lmap tc $ts {expr {max([dict get $dat $mode $tc $fig] * 1e3, 1e-3)}}]]]
        }
    }
    return [list bodymode [obj title [str "$v: the two body drives against temperature (mos_tt, 50 mV peak)"] \
        x [axis "temperature" "C"] y [axis "output change, pedestal" "mV" 1] kind [str line] series [arr $ser]]]
}

# ds_gate: the gate-biased doubler's reference current: the pin, the
# voltage its source must supply over the bench corners, the bias parts,
# and the rows the mode was built for beside the diode-connected tap's.
proc dr::tap::ds_gate {d dir} {
    variable rg_w; variable rg_stripes
    if {![gated $d]} {return ""}
    set amp [dr::bench::read_dat $dir amplitude]
    set vbs [dict values [dict get $amp vbody]]
    set t "## Reference current\n\n"
    append t "Pin iref takes [dict get $d iref] nA from the user's current source (one per cell). The current\n"
    append t "flows through the replica diode MR, whose gate-source voltage biases M1's gate directly and M2's\n"
    append t "gate through the rhigh stripes; it is the cell's whole supply current (no other DC path). Voltage\n"
    append t "of the pin over the bench corners, the source's compliance (Iref at its +-10 % tolerance):\n"
    append t "[dr::ds::sig4 [tcl::mathfunc::min {*}$vbs]] to [dr::ds::sig4 [tcl::mathfunc::max {*}$vbs]] V (spec row iref_pin).\n\n"
    set r [expr {$rg_stripes * [dr::kit::param_in_lib cornerRES.lib res_typ rsh_rhigh] * [dict get $d rg_l] / ($rg_w - 0.04)}]
    append t "Bias parts: Cc [dict get $d cc_w] x [dict get $d cc_w] um ([cmim_fF [dict get $d cc_w] [dict get $d cc_w]] fF), "
    append t "Cd [dict get $d cd_w] x [dict get $d cd_w] um ([cmim_fF [dict get $d cd_w] [dict get $d cd_w]] fF), "
    append t "$rg_stripes rhigh stripes $rg_w x [dict get $d rg_l] um in series ([format %.0f [expr {$r / 1e3}]] kohm body at res_typ).\n\n"
    return "$t[ds_gate_compare $d $dir]"
}

# ds_gate_compare: output at 50 mV, settling and Cin of D at every corner
# both D and the diode-connected tap ran (its extracted short form).
proc dr::tap::ds_gate_compare {d dir} {
    variable gate_compare
    set od [dr::variant::load [file join $::dr::io::ROOT variants $gate_compare.tcl]]
    set odir [file join $::dr::io::ROOT build $gate_compare pex]
    set t "## Against the diode-connected tap $gate_compare\n\n"
    set rows [dict get [dr::spec::of $d] rows]
    set cols {}
    foreach id {vout50 settle cin} {
        if {[catch {dr::spec::measure $od $id [dict get $rows $id] $odir} m]} {
            return "${t}Not shown: no results of $gate_compare ([dr::io::rel $odir]; make VARIANT=$gate_compare).\n\n"
        }
        dict set cols $id [list [dict get [dr::spec::measure $d $id [dict get $rows $id] $dir] values] [dict get $m values]]
    }
    append t "Both extracted, short-form corners each ran ($gate_compare: body [dict get $od body]).\n\n"
    append t [dr::ds::row [list Corner "Output at 50 mV, this \[mV\]" "$gate_compare \[mV\]" "Settling, this \[us\]" "$gate_compare \[us\]" "Cin, this \[fF\]" "$gate_compare \[fF\]"]]
    append t [dr::ds::row {--- --- --- --- --- --- ---}]
    foreach n [dict keys [lindex [dict get $cols vout50] 0]] {
        set cells [list $n]
        foreach id {vout50 settle cin} {
            lassign [dict get $cols $id] mine theirs
            foreach v [list $mine $theirs] {lappend cells [expr {[dict exists $v $n] ? [dr::ds::sig4 [dict get $v $n]] : "-"}]}
        }
        append t [dr::ds::row $cells]
    }
    return "$t\n"
}
