# kind.tcl -- block kind `pair`: two identical taps (kind tap) side by side,
# one at the input and one at the output of the stage under test, so the
# user reads the stage's gain from two DC voltages.  Same keys as a tap.

dr::kind::load tap

namespace eval dr::pair {
    variable keys         $::dr::tap::keys
    variable alternatives $::dr::tap::alternatives
    variable model_va      $::dr::tap::model_va
    variable model_planted $::dr::tap::model_planted
    # planted fault (lib/fault_spec.tcl): tap b's C1 at a tenth unbalances
    # the pair, so the mismatch row fails
    variable spec_faults {
        c1_tenth_b {{XC1_*_b w 0.3162} {XC1_*_b l 0.3162}} {mc amplitude} offset
    }
    variable layout_faults {}
}

proc dr::pair::resolve {d}      {return [dr::tap::resolve $d]}

# check: a pair of gate-biased taps is not built yet.
proc dr::pair::check {file d} {
    if {[dr::tap::gated $d]} {
        error "$file: key 'bias' = 'gate' set for a pair, allowed diode (the gate-biased pair is not built yet)"
    }
}

# describe: one line naming the circuit (netlist header).
proc dr::pair::describe {d} {
    return "matched pair of [dr::tap::describe $d]"
}

# chains: tap a (rf_a, out_a, vbody_a) and tap b (rf_b, out_b, vbody_b),
# with replica 1 each followed by its RF-grounded twin (gnd, out_ref_a,
# vbody_ref_a ...); every tap has its own body pin (dr::tap::chains).
proc dr::pair::chains {d} {
    set c {}
    foreach t {a b} {
        foreach ch [dr::tap::chains $d] {
            lassign $ch rf out body
            lappend c [list [expr {$rf eq "gnd" ? "gnd" : "${rf}_$t"}] ${out}_$t [expr {$body eq "gnd" ? "gnd" : "${body}_$t"}]]
        }
    }
    return $c
}

proc dr::pair::pins {d} {return [dr::tap::chain_pins [chains $d]]}

# devices: every tap's records, suffixes _a, _ar, _b, _br.
proc dr::pair::devices {d} {
    set recs {}
    foreach ch [chains $d] sfx [expr {[dr::tap::replica $d] ? {_a _ar _b _br} : {_a _b}}] {
        lappend recs {*}[dr::tap::stage_devices $d $sfx {*}$ch]
    }
    return $recs
}

source [file join [dr::kind::dir pair] spec.tcl]
