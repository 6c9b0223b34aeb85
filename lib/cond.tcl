# cond.tcl -- measurement conditions shared by every kind's benches: the
# corners, temperatures, supplies, Monte Carlo seed and the transient
# tolerances.  A kind's own conditions (amplitudes, loads) are in its spec.
#
# tran_option: ngspice's default reltol 1e-3 lets every time point carry a
# current error of 1e-3 of the capacitive RF current through C1 (0.1 to
# 0.6 mA at 1 to 6 GHz), while the rectified current that sets a tap's
# output is about 10 nA: the extracted tied tap at 0.3 V read 122/109/71 mV
# at 1/2.4/6 GHz and 22 mV at -40 C (reltol 1e-5: 131.5/131.5/131.3 and
# 48.9 mV).  reltol 1e-4 with vntol 1e-9 V gives 131.5 mV (2.4 GHz) and
# 48.8 mV (-40 C), within 0.01 dB of reltol 1e-5; reltol 1e-4 alone still
# left -0.47 dB at -40 C.  Scratch runs 2026-12-16.

namespace eval dr::cond {
    variable cond [dict create \
        tran_option "reltol=1e-4 vntol=1e-9" \
        f0_hz       2.4e9 \
        source_ohm  50 \
        mos_corners {mos_tt mos_ss mos_ff mos_sf mos_fs} \
        cap_corners {cap_typ cap_bcs cap_wcs} \
        res_corners {res_typ res_bcs res_wcs} \
        temps_c     {-40 27 85} \
        vdd_v       {1.08 1.2 1.32} \
        vbody_rel   {0.9 1.0 1.1} \
        mc_short    10 \
        mc_full     100 \
        mc_seed     20261216 \
    ]
}

# get: the condition KEY.
proc dr::cond::get {key} {
    variable cond
    if {![dict exists $cond $key]} {error "measurement condition '$key' not in lib/cond.tcl"}
    return [dict get $cond $key]
}

# bias_scale: the factor every bias source of a bench is scaled by (env
# DR_BIAS_SCALE, set by a planted fault of lib/fault_spec.tcl; 1 otherwise).
proc dr::cond::bias_scale {} {
    if {![info exists ::env(DR_BIAS_SCALE)]} {return 1.0}
    set k $::env(DR_BIAS_SCALE)
    if {![string is double -strict $k] || $k < 0} {error "env DR_BIAS_SCALE = '$k', allowed a number >= 0"}
    return $k
}
