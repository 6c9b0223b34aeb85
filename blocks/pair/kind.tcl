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

# describe: one line naming the circuit (netlist header).
proc dr::pair::describe {d} {
    return "matched pair of [dr::tap::describe $d]"
}

# pins: tap a (rf_a, out_a), tap b (rf_b, out_b), shared gnd and vbody.
proc dr::pair::pins {d} {
    set p {{rf_a input signal left} {out_a output signal right}
           {rf_b input signal left} {out_b output signal right} {gnd inout ground bottom}}
    if {[dict get $d body] eq "forward"} {lappend p {vbody inout power top}}
    return $p
}

# devices: the two taps' records, suffixes _a and _b.
proc dr::pair::devices {d} {
    return [concat [dr::tap::stage_devices $d _a rf_a out_a] [dr::tap::stage_devices $d _b rf_b out_b]]
}

source [file join [dr::kind::dir pair] spec.tcl]
