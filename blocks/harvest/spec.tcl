# spec.tcl -- the harvester's specification as data (lib/spec.tcl explains
# the fields) and its measurement conditions.  Every figure is read at the
# stated point: P_STATED absorbed at 2.4 GHz (the available power of a 50-ohm
# source behind the user's lossless conjugate match, designed from the input
# impedance rows) into the stated load; the other loads and 915 MHz at the
# same drive.  Anchors (the brief): published 0.13-0.18 um CMOS rectifiers
# give 1 V at about -20 dBm with many stages, at tens of percent
# power-conversion efficiency.  Sizes and the numbers quoted in the reasons:
# docs/sizing/harvest.md (make sizing) and the datasheets.

namespace eval dr::harvest {
    # rows compared between the R+C and the C-only extraction (lib/rc_compare.tcl):
    # the input capacitance, the output and the efficiency at the stated point
    variable rc_rows {cin vout pce}
    # measurement conditions of the harvester bench (shared ones: lib/cond.tcl)
    #   amp_grid: source amplitude sweep [V peak] per N, chosen (sizing page)
    #   so that the stated power and the 1-V point lie inside it at every
    #   short-form corner; tau_filt_s: bench averaging of the 90 % crossing
    variable cond [dict create \
        p_stated_dbm -25.0 \
        load_ohm     1e6 \
        heavy_ohm    1e5 \
        open_ohm     1e12 \
        f_low_hz     915e6 \
        vout_ref_v   1.0 \
        tau_filt_s   2e-9 \
        amp_grid     {1 {0.9 1.1 1.35 1.65} 2 {0.65 0.8 0.95 1.15} 3 {0.5 0.62 0.75 0.92} 4 {0.45 0.55 0.65 0.8}} \
    ]

    variable scope_reasons [dict create \
        stress "The thin-oxide sg13_lv_nmos is rated for 1.2 V (+10 %, 1.32 V). At the stated point each diode of a doubler stage sees about twice the rf amplitude in reverse (node a swings +-A around its clamped level, out sits 2A above lo). Fewer stages need a larger amplitude for the same power, so the stress falls with N (this is why a harvester uses many stages); at -25 dBm even N = 4 exceeds the rating after extraction (1.41 V typical). Listed on the unmet list with its number, never failed: the way out is more stages (N = 5..6) or a thick-gate diode (sg13_hv_nmos, the coming RF switch kind), both outside the brief's N = 1..4 thin-oxide cell." \
    ]
}

# rows: the spec rows of the N-stage harvester.  The limits in N come from
# the sizing's measurements (docs/sizing/harvest.md, section 3: typical
# output 1.39, 1.14, 0.97, 0.84 V at N = 1..4 on the hand netlist; the
# extracted cells measure the same within 1 %) with 7 to 15 % margin.
proc dr::harvest::rows {n} {
    set k $::dr::harvest::cond
    set p [dict get $k p_stated_dbm]
    set rl [expr {[dict get $k load_ohm] / 1e6}]
    set vmin [dict get {1 1.2 2 1.0 3 0.9 4 0.75} $n]
    set vcor [format %.2f [expr {0.8 * $vmin}]]
    set rows [dict create]
    dict set rows vout [dict create figure "Output at $p dBm into $rl Mohm" unit V kind min \
        brief "1 V at about -20 dBm (anchor)" limit $vmin limit_corners $vcor \
        reason "Project limit at the stated point, 7 to 14 % below the typical of the hand analysis (N = 1..4: 1.2, 1.0, 0.9, 0.75 V against 1.39, 1.14, 0.97, 0.84 V); 0.8 x over corners (ss/wcs/-40 C loses most: thresholds up, 0.75 V extracted at N = 4). At a fixed absorbed power the output is set by the conversion efficiency, which falls with N (more diode drops for the same power); more stages are needed for the oxide rating (row stress), not for the output. The anchor's 1 V at -20 dBm is the row pin_1v." \
        bench load from {load vout 1}]
    dict set rows voc [dict create figure "Output with no load at the same drive" unit V kind min \
        brief "-" limit [format %.2f [expr {1.25 * $vmin}]] limit_corners [format %.2f [expr {1.25 * $vcor}]] \
        reason "No-load output (the diodes' own leakage is the only load): at least 1.25 x the loaded limit (measured 1.3 to 1.7 x the loaded output)." \
        bench load from {load voc 1}]
    dict set rows vout_heavy [dict create figure "Output into 100 kohm at the same drive" unit V kind report sense min \
        brief "-" limit 0.3 reason "The heavier user (100 kohm): at $p dBm even a lossless rectifier gives at most sqrt(P R) = 0.56 V; reported against 0.3 V (about 30 % efficiency), not a pass mark." \
        bench load from {load vout_heavy 1}]
    dict set rows pin_1v [dict create figure "Input power for 1 V into $rl Mohm" unit dBm kind max \
        brief "about -20 dBm (anchor)" limit -20 reason "" bench load from {load pin_1v 1}]
    dict set rows pce [dict create figure "Power-conversion efficiency at the stated point" unit % kind min \
        brief "tens of percent (anchor)" limit 20 limit_corners 15 \
        reason "P_load / P_absorbed at the stated point; 20 % typical (the anchor's tens of percent), 15 % over corners (N = 4 extracted: 22.7 % typical, 17.8 % at ss/wcs/-40 C). The efficiency falls with N: every stage adds two diode drops for the same power." \
        bench load from {load pce 1}]
    dict set rows rin [dict create figure "Input resistance (parallel) at 2.4 GHz, stated point" unit kohm kind report sense min \
        brief "-" limit 1 reason "For the user's match, with the parallel capacitance row (the datasheet lists Zin in series form per corner); reported against 1 kohm." \
        bench load from {load rin 1e-3}]
    dict set rows cin [dict create figure "Input capacitance (parallel) at 2.4 GHz, stated point" unit fF kind max \
        brief "-" limit [expr {20 * $n}] reason "20 fF per stage, the tap's multi-stage figure: every stage's C1 hangs on rf in series with its node a (extracted: 7.8, 17, 25, 34 fF at N = 1..4)." \
        bench load from {load cin 1e15}]
    dict set rows q_in [dict create figure "Input quality factor (omega Rp Cp) at the stated point" unit "" kind report sense max \
        brief "-" limit 29 reason "The user's match has a bandwidth of about f0 / Q: the 2.4 GHz ISM band (83.5 MHz) needs Q <= 29. Reported, not a pass mark: the high Q of an efficient low-power rectifier is what gives the matched cell its voltage gain; a wider band costs efficiency (a resistor across rf)." \
        bench load from {load q_in 1}]
    dict set rows settle [dict create figure "Settling from power-up to 90 % into $rl Mohm" unit us kind max \
        brief "-" limit 0.5 reason "Project limit: 0.5 us from RF power-up at the stated point (extracted N = 4: 0.09 us; C2 and the inner hold nodes charge through the diodes); a duty-cycled sensor node wakes in microseconds to milliseconds." \
        bench load from {load settle 1e6}]
    dict set rows ripple [dict create figure "Output ripple, peak to peak, relative to the output" unit % kind max \
        brief "-" limit 8 reason "RF feedthrough of the diodes' gate-source capacitance onto the hold node, divided down by C2 (the C2 bound of the sizing); 8 % of the output (extracted 4.7 to 6.4 %)." \
        bench load from {load ripple_pct 1}]
    dict set rows vout_915 [dict create figure "Output at 915 MHz into $rl Mohm at the same drive" unit V kind report sense min \
        brief "-" limit $vmin reason "Reported against the 2.4 GHz limit (typical only)." \
        bench load from {load vout_915 1}]
    dict set rows stress [dict create figure "Diode reverse voltage at the stated point (2 x rf peak)" unit V kind report sense max \
        brief "-" limit 1.32 reason "Compared against the thin-oxide rating, see scope reason stress: extracted, typical 3.1, 2.0, 1.6, 1.4 V at N = 1..4; the hand netlist's N = 4 (1.25 V) kept it, the extracted cell needs 12 % more amplitude for the same power." scope stress \
        bench load from {load stress 1}]
    dict set rows area [dict create figure "Area" unit um^2 kind max brief "-" limit [expr {250 * $n}] \
        reason "Project table: 250 um^2 per stage (drawn 221, 208, 202, 200 um^2 per stage at N = 1..4; the tap's table is 1500 um^2 per tap); within it and strictly increasing with N (docs/area.md)." bench layout from {layout area 1}]
    return $rows
}

# spec: the hook lib/spec.tcl calls.
proc dr::harvest::spec {d} {
    return [dict create rows [rows [dict get $d stages]] scope $::dr::harvest::scope_reasons none ""]
}

# spec_tables: the tables docs/spec.md prints.
proc dr::harvest::spec_tables {} {
    set t {}
    foreach n {1 2 3 4} {lappend t "harvest, N = $n" [dict create kind harvest stages $n body tied]}
    return $t
}

# conds: the shared measurement conditions with the harvester's own.
proc dr::harvest::conds {} {
    return [dict merge $::dr::cond::cond $::dr::harvest::cond]
}
