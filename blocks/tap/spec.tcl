# spec.tcl -- the tap's specification as data (lib/spec.tcl explains the
# fields), its measurement conditions and the measurement hooks of the rows
# that are more than one figure of one bench.
# Every detector size (N = 1..4, every body mode, with or without its
# replica) has the specification's table with its limits as written; a size
# adds rows (the multi-stage output at 1 V, the replica's reading, the
# current-fed body's pin voltage), it never loosens one.

namespace eval dr::tap {
    # rows compared between the R+C and the C-only extraction (lib/rc_compare.tcl):
    # the input capacitance, the output at 50 mV and the flatness to 6 GHz
    variable rc_rows {cin vout50 flat}
    # measurement conditions of the tap benches (shared ones: lib/cond.tcl)
    variable cond [dict create \
        amp_ref_v    0.05 \
        amp_large_v  1.0 \
        amp_sweep    {0.1 0.3 0.5 0.7 0.9 1.0} \
        mono_sweep   {0.02 1.0} \
        flat_band_hz {1e9 6e9} \
        pad_r_ohm    10e6 \
        pad_c_f      100e-15 \
    ]

    # the specification's table (every row, limit and sense as the
    # requirements state them, judged at every corner, temperature and body
    # mode the benches run), then the rows the project adds, each with its
    # engineering reason
    variable rows {
        cin {figure "Input capacitance at 2.4 GHz" unit fF kind max brief "<= 30 fF" limit 30 reason ""
             bench tap_tb_loading from {loading cin 1e15}}
        loading {figure "Loading of the reference stage (the LNA under test: S21 change with one tap, worse of input and output)" unit dB kind max brief "<= 0.1 dB" limit 0.1 reason ""
             bench tap_tb_loading from {loading loading 1.0}}
        vout50 {figure "Output at 50 mV peak" unit mV kind min brief ">= 5 mV" limit 5 reason ""
             bench tap_tb_amplitude from {amplitude vout50 1e3}}
        mono {figure "Output over 20 mV to 1 V peak" unit "" kind monotonic brief "monotonic" limit monotonic
             reason "" bench tap_tb_amplitude from {amplitude mono 1}}
        flat {figure "Output change, 1 to 6 GHz (max - min of the output change over the band)" unit dB kind max brief "<= 1 dB" limit 1
             reason "" bench tap_tb_flatness from {flatness flat 1.0}}
        gain_err {figure "Extracted-gain error over process and supply (both readings through the one typical 27 C transfer curve)" unit dB kind max brief "<= 0.5 dB" limit 0.5
             reason "" bench tap_tb_gain}
        gain_err_temp {figure "Extracted-gain error over temperature (both readings through the one typical 27 C transfer curve)" unit dB kind report sense max
             brief "compared against the documents' 1.5 dB, not a pass mark" limit 1.5 reason "" bench tap_tb_gain}
        settle {figure "Settling to 90 %" unit us kind max brief "<= 1 us" limit 1 reason "" bench tap_tb_settling}
        area {figure "Area" unit um^2 kind max brief "<= 1500 um^2" limit 1500 reason "" bench layout from {layout area 1}}
        model {figure "Verilog-A model against the extracted cell, worst sampled point" unit dB kind max
             brief "within 0.5 dB" limit 0.5 reason "The specification's invariant: the model stays within 0.5 dB of extracted transistor simulation at the sampled points."
             bench model}
        loading_both {figure "Loading of the LNA under test: S21 change with a tap on its input and one on its output" unit dB kind report sense max
             brief "compared against the specification's 0.1 dB per tap, not a pass mark" limit 0.1
             reason "Project row: the specification's 0.1 dB loading row is that of one tap (row loading); a user who reads the gain puts one tap on each port, so both together are reported against the same 0.1 dB and listed on the unmet list where they exceed it."
             bench tap_tb_loading from {loading loading_both 1.0}}
        p1db_err {figure "Input P1dB read from two taps, error" unit dB kind max brief "-" limit 1.0
             reason "Project row (Embedded Built-In-Test Detection Circuit for Radio Frequency Systems and Circuits (Zhang, Farrell), Fig. 10, reads the LNA's input P1dB from the taps). The user sweeps the input power and finds where the output tap's reading, through its transfer curve, falls 1 dB behind the input tap's; the truth is the LNA's fundamental output (Fourier) against the available power. 1 dB: an RF designer quotes P1dB to about +-1 dB (it depends on the source match and the power step), and the reading adds the input tap's power scale (A^2 / (2 x 50 ohm), off by 20 log|1 + S11| from the available power) and the interpolation between power steps of 2 dB or less (extended by at most 2 dB past the last step)."
             bench tap_tb_compression from {compression p1db_err 1.0}}
    }
}

# mode_rows: ROWS with, for a current-fed body (forward_i), the row of the
# voltage its current source must supply.
proc dr::tap::mode_rows {rows d} {
    if {[gated $d]} {
        dict set rows iref_pin {figure "Reference pin voltage at Iref (the compliance its source needs)" unit V kind max brief "-" limit 0.9
            reason "Project row of the gate-biased doubler: the voltage the reference current source must supply at the pin iref (the replica diode's gate-source voltage, highest at the slow cold corner). 0.9 V leaves 0.3 V of headroom under the 1.2 V supply for an on-chip current source (a later bias block) (docs/sizing/tap.md section 6)."
            bench tap_tb_amplitude from {amplitude vbody 1.0}}
        return $rows
    }
    if {[dict get $d body] ne "forward_i"} {return $rows}
    dict set rows vbody_pin {figure "Body pin voltage at the bias current" unit V kind max brief "-" limit 0.9
        reason "Project row of the current-fed body: the compliance the body current source must have. 0.9 V leaves 0.3 V of headroom under the 1.2 V supply for an on-chip current source (a later bias leaf) and keeps the tub/substrate junction far from breakdown; the junction voltage rises about 2 mV/K as it cools (docs/sizing/tap.md section 5)."
        bench tap_tb_amplitude from {amplitude vbody 1.0}}
    return $rows
}

# replica_rows: ROWS with, for a cell with a replica (replica 1), the rows of
# the reading out - out_ref (blocks/tap/benches/replica.tcl) beside the
# sensing tap's own rows.
proc dr::tap::replica_rows {rows d} {
    if {![dr::tap::replica $d]} {return $rows}
    dict set rows settle_ref [dict merge [dict get $rows settle] {figure "Settling to 90 % of the reading out - out_ref"
        reason "The settling row, read as the user of a replica reads it: the replica shares the sensing tap's surroundings, so a slow shift under RF may reach both outputs; same limit as the output's settling row, which stays." bench tap_tb_replica}]
    dict set rows vout50_ref {figure "Reading out - out_ref at 50 mV peak, change against zero RF" unit mV kind min
        brief ">= 5 mV" limit 5
        reason "The output row, read as the user of a replica reads it: what the RF does to the sensing tap's surroundings may reach out_ref too; same limit as the output row, which stays."
        bench tap_tb_replica from {replica change_v 1e3}}
    dict set rows ped_reject {figure "Pedestal rejected by the replica: sensing pedestal over the residual out - out_ref at zero RF (abs(mean) + 3 sigma, Monte Carlo)" unit dB kind min
        brief "-" limit 12
        reason "Project row of the replica: it must remove at least three quarters of the pedestal at every temperature, mismatch included (residual at most a quarter of the pedestal it replaces), so that one zero reading with RF off holds while the die's temperature moves; fixed-seed Monte Carlo of the zero-RF operating point with the kit mismatch sections at -40, 27 and 85 C (mos_tt), both body pins fed the same current. A replica whose p-well is not biased like the sensing tap's (strap open, another current) leaves the whole pedestal."
        bench tap_tb_replica_mc}
    dict set rows ped_resid {figure "Residual pedestal out - out_ref at zero RF, abs(mean) + 3 sigma (Monte Carlo)" unit mV kind report sense max
        brief "-" limit 0.5
        reason "Compared with a tenth of the smallest output the specification guarantees (5 mV at 50 mV peak, every corner): below it a reading needs no zero at all. Beyond it the user takes one zero reading of out - out_ref with RF off (datasheet procedure), as with a plain tap, but once rather than at every temperature."
        bench tap_tb_replica_mc}
    return $rows
}

# measure_model: the worst error [dB] of the variant's Verilog-A model
# against its extracted cell (build/<v>/model/accuracy.txt, lib/model.tcl
# check), at the typical corner the model is fitted at.
proc dr::tap::measure_model {d dir} {
    set p [file join $::dr::io::ROOT build [dict get $d name] model accuracy.txt]
    if {![file readable $p]} {error "no [dr::io::rel $p] (make VARIANT=[dict get $d name] build/[dict get $d name]/model/accuracy.txt)"}
    set w [lsearch -inline [split [dr::io::slurp $p] \n] "worst *"]
    lassign $w - point db
    if {![string is double -strict $db]} {set db 99.0}
    set n [dr::bench::typical_name]
    set why [dr::kind::model_missing $d]
    set note [expr {$why ne "" ? "(not built: $why)" : "(worst point $point)"}]
    return [dict create values [list $n $db] corners [dict create $n $::dr::bench::typical] note $note]
}

# measure_settle_ref: the reading's settling time [us] per corner (replica bench).
proc dr::tap::measure_settle_ref {d dir} {
    set r [dr::bench::read_dat $dir replica]
    set vals [dict map {n t} [dict get $r settle] {expr {$t * 1e6}}]
    set short [lmap {n ok} [dict get $r reached] {expr {$ok ? [continue] : $n}}]
    set note [expr {[llength $short] ? "(not settled within the run at [join $short {, }]: a lower bound)" : ""}]
    return [dict create values $vals corners [dict get $r corners] note $note]
}

# measure_ped_reject, measure_ped_resid: the replica's Monte Carlo figures
# per temperature (mos_tt).
proc dr::tap::measure_ped_reject {d dir} {
    set r [dr::bench::read_dat $dir replica]
    return [dict create values [dict get $r reject_db] corners [dict get $r mc_corners] note "([dict get $r mc_states] states per temperature)"]
}
proc dr::tap::measure_ped_resid {d dir} {
    set r [dr::bench::read_dat $dir replica]
    set v [dict map {n x} [dict get $r resid_mc_v] {expr {$x * 1e3}}]
    return [dict create values $v corners [dict get $r mc_corners] note "([dict get $r mc_states] states per temperature)"]
}

# rows_n: the rows of the N-stage tap: the specification's table, and for
# N > 1 the row of what more stages buy.
proc dr::tap::rows_n {n} {
    set rows $::dr::tap::rows
    if {$n == 1} {return $rows}
    dict set rows vout_large [dict create figure "Output at 1 V peak (what N stages buy)" unit V kind min \
        brief "-" limit [expr {1.0 + 0.25 * ($n - 1)}] \
        reason "Project row of the multi-stage tap: in the large-signal regime every stage adds to the output, so a reading near compression resolves finer (one stage: 1.09 V at 1 V peak, typical; 0.95 V at ss/-40 C); at 20 mV peak the gain of more stages is only about 1.35x (square-law regime). Each added stage adds less (its C1 sees a swing divided by the hold nodes below it): typical +0.49, +0.37, +0.30 V, at ss/-40 C +0.39, +0.30, +0.24 V (short form, extracted, 2026-12-16). Limit: 1 V + 0.25 V per added stage at every corner." \
        bench tap_tb_amplitude from {amplitude vout_large 1.0}]
    return $rows
}

# spec: the hook lib/spec.tcl calls: {rows scope none} of tap D.
proc dr::tap::spec {d} {
    set rows [replica_rows [mode_rows [rows_n [dict get $d stages]] $d] $d]
    return [dict create rows $rows scope {} none ""]
}

# spec_tables: the tables docs/spec.md prints: {title example-dict} pairs.
proc dr::tap::spec_tables {} {
    set t {}
    lappend t "tap, N = 1, body forward_i (the specification's table; a tied or voltage-biased body has the same rows, without the body pin's)" [dict create kind tap stages 1 body forward_i]
    foreach n {2 3 4} {
        lappend t "tap, N = $n, any body mode" [dict create kind tap stages $n body forward]
    }
    lappend t "tap, N = 1, body forward_i, with its replica (replica 1)" [dict create kind tap stages 1 body forward_i replica 1]
    lappend t "tap, N = 1, gate-biased doubler (bias gate)" [dict create kind tap stages 1 body tied bias gate]
    return $t
}

# measure_settle: settling time [us] per corner, noted where the run ended
# before the output reached 90 %.
proc dr::tap::measure_settle {d dir} {
    set dat [dr::bench::read_dat $dir settling]
    set vals {}; set short {}
    dict for {n t} [dict get $dat settle] {
        lappend vals $n [expr {$t * 1e6}]
        if {![dict get $dat reached $n]} {lappend short $n}
    }
    set note [expr {[llength $short] ? "(not settled within the run at [join $short {, }]: a lower bound)" : ""}]
    return [dict create values $vals corners [dict get $dat corners] note $note]
}

# measure_gain_err: the extracted-gain error at the 27 C corners (process
# and supply), both readings converted through the one typical (27 C)
# transfer curve as a user who does not know the corner converts them, plus
# the tap-to-tap mismatch (mc bench, abs(mean) + 3 sigma) as dB at the
# reference amplitude.
proc dr::tap::measure_gain_err {d dir} {
    set dat [dr::bench::read_dat $dir gain]
    set mm [mismatch_db $dir]
    set vals {}
    dict for {n e} [dict get $dat gain_err] {
        if {[dict get $dat corners $n temp] == 27} {lappend vals $n [expr {$e + $mm}]}
    }
    return [dict create values $vals corners [dict get $dat corners] note [format "(through the typical 27 C curve; with mismatch abs(mean) + 3 sigma %.3f dB)" $mm]]
}

# measure_gain_err_temp: the extracted-gain error at the other
# temperatures, through the same one typical (27 C) curve.
proc dr::tap::measure_gain_err_temp {d dir} {
    set dat [dr::bench::read_dat $dir gain]
    set vals {}
    dict for {n e} [dict get $dat gain_err] {
        if {[dict get $dat corners $n temp] != 27} {lappend vals $n $e}
    }
    return [dict create values $vals corners [dict get $dat corners] note "(through the typical 27 C curve)"]
}

# mismatch_db: the tap-to-tap mismatch of the mc bench, |mean offset| +
# 3 sigma (the mean is the systematic part: the layout of a pair), as dB of
# amplitude at the reference amplitude, through the local slope
# n = dln(change)/dln(A) of the typical transfer curve; 99 dB when it
# cannot be formed.
proc dr::tap::mismatch_db {dir} {
    set m [dr::bench::read_dat $dir mc]
    set n [lindex [dict keys [dict get $m sigma_v]] 0]
    set off [expr {abs([dr::bench::mean [dict get $m offset_v $n]]) + 3.0 * [dict get $m sigma_v $n]}]
    set chg [dict get $m mean_change_v $n]
    set curve [lsort -real -index 0 [dict get [dr::bench::read_dat $dir amplitude] curve [dr::bench::typical_name]]]
    set aref [dict get $::dr::tap::cond amp_ref_v]
    set i [lsearch -real -index 0 $curve $aref]
    if {$i < 1 || $chg <= 0} {return 99.0}
    lassign [lindex $curve [expr {$i - 1}]] a0 v0
    lassign [lindex $curve [expr {$i + 1}]] a1 v1
    if {$v0 <= 0 || $v1 <= 0} {return 99.0}
    set slope [expr {log($v1 / $v0) / log($a1 / $a0)}]
    return [expr {20.0 * log10(1.0 + $off / $chg) / $slope}]
}

# conds: the shared measurement conditions (lib/cond.tcl) with the tap's own.
proc dr::tap::conds {} {
    return [dict merge $::dr::cond::cond $::dr::tap::cond]
}
