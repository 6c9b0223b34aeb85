# spec.tcl -- the pair's specification: the single tap's rows for tap a in
# the pair, and the rows that need both taps: their mismatch and the
# gain and the input P1dB read from the two taps at the LNA's input and output.

namespace eval dr::pair {
    # rows compared between the R+C and the C-only extraction (lib/rc_compare.tcl):
    # the tap rows of tap a, as for the tap
    variable rc_rows {cin vout50 flat}
    variable rows [dict merge [dict filter $::dr::tap::rows key cin loading vout50 mono flat settle model] {
        offset {figure "Tap-to-tap mismatch of the output change at 50 mV peak, abs(mean) + 3 sigma, input-referred"
                unit dB kind max brief "-" limit 0.3
                reason "Project row of the pair: the user divides the two taps' readings, so their mismatch is a gain error. 0.3 dB of the specification's 0.5 dB gain-error budget goes to mismatch, the rest to process and supply tracking. Fixed-seed Monte Carlo with the kit mismatch sections on the laid-out pair; the mean offset is the systematic part (the two taps' surroundings differ at the row's ends), 3 sigma the random part."
                bench pair_tb_mc}
        gain_err {figure "Extracted-gain error over process and supply (gain read from the two taps, both readings through the one typical 27 C transfer curve)" unit dB kind max
                brief "<= 0.5 dB" limit 0.5 reason ""
                bench tap_tb_gain}
        gain_err_temp {figure "Extracted-gain error over temperature (gain read from the two taps through the one typical 27 C transfer curve)" unit dB kind report sense max
                brief "compared against the documents' 1.5 dB, not a pass mark" limit 1.5 reason "" bench tap_tb_gain}
        area {figure "Area" unit um^2 kind max brief "<= 1500 um^2" limit 1500 reason "" bench layout from {layout area 1}}
    }]
    # the rows of both taps on the LNA as the tap's (tap a on its input, tap b on its output)
    dict set rows loading_both [dict get $::dr::tap::rows loading_both]
    dict set rows p1db_err [dict get $::dr::tap::rows p1db_err]
}

# the gain-extraction configuration (a pair of replica taps): the gain as
# the user reads it, both readings through the one published transfer curve
# (typical, 27 C), at every corner and temperature of the gain bench
namespace eval dr::pair {
    variable row_gain_t27 {figure "Gain read from the two replica taps through the one 27 C curve, error over process, supply and -40 to 85 C" unit dB kind max
        brief "<= 0.5 dB (over temperature: A fully integrated CMOS BIT detection circuit, section IV b), reports 1.5 dB)" limit 0.5
        reason "Project row of the gain-extraction configuration: it passes or fails over temperature too. The user converts both readings with the one table of the datasheet (typical, 27 C); both taps sit at the same temperature, so their common sensitivity change cancels in the ratio. The specification's 0.5 dB gain-error limit, over temperature as well; A fully integrated CMOS BIT detection circuit (section IV b), Figure 8) reports 1.5 dB over -35 to +80 C."
        bench tap_tb_gain from {gain gain_err 1}}
}

# spec: the hook lib/spec.tcl calls.
proc dr::pair::spec {d} {
    set rows [dr::tap::replica_rows [dr::tap::mode_rows $::dr::pair::rows $d] $d]
    if {[dr::tap::replica $d]} {dict set rows gain_err_t27 $::dr::pair::row_gain_t27}
    return [dict create rows $rows scope {} none ""]
}

# spec_tables: the table docs/spec.md prints.
proc dr::pair::spec_tables {} {
    return [list "pair of single-stage taps" [dict create kind pair stages 1 body forward] \
        "pair of replica taps (the gain-extraction configuration, replica 1)" [dict create kind pair stages 1 body forward_i replica 1]]
}

proc dr::pair::measure_settle        {d dir} {return [dr::tap::measure_settle $d $dir]}
proc dr::pair::measure_model         {d dir} {return [dr::tap::measure_model $d $dir]}
proc dr::pair::measure_ped_reject    {d dir} {return [dr::tap::measure_ped_reject $d $dir]}
proc dr::pair::measure_settle_ref    {d dir} {return [dr::tap::measure_settle_ref $d $dir]}
proc dr::pair::measure_ped_resid     {d dir} {return [dr::tap::measure_ped_resid $d $dir]}
proc dr::pair::measure_gain_err      {d dir} {return [dr::tap::measure_gain_err $d $dir]}
proc dr::pair::measure_gain_err_temp {d dir} {return [dr::tap::measure_gain_err_temp $d $dir]}

# measure_offset: the mismatch of the laid-out pair (abs(mean) + 3 sigma) as dB.
proc dr::pair::measure_offset {d dir} {
    return [dict create values [list [dr::bench::typical_name] [dr::tap::mismatch_db $dir]] \
        corners [dict create [dr::bench::typical_name] $::dr::bench::typical] note ""]
}
