# parse_comp.tcl -- the compression bench's parser: the LNA's input P1dB
# as the user reads it from two taps, against the true P1dB from the LNA's
# fundamental output.

namespace eval dr::tap {}

# comp_point: {pav tapin gtap gtrue ok} of one power point (a `pt` line R)
# through CURVE, with the pedestals P1 P2: the available power [dBm], the
# input power the input tap reads (A_in^2 / (2 R), dBm), the gain the two
# taps read, the true gain 2 A_out / Vs (fundamental), and 0 when a tap
# gave no positive change or its run had not settled.
proc dr::tap::comp_point {r curve p1 p2} {
    lassign $r - vs a1 a2 a3 b1 b2 b3 fin fout
    lassign [dr::bench::settled $a1 $a2 $a3] v1 k1
    lassign [dr::bench::settled $b1 $b2 $b3] v2 k2
    set ain [invert $curve [expr {$v1 - $p1}]]
    set aout [invert $curve [expr {$v2 - $p2}]]
    set r0 [dr::cond::get source_ohm]
    set gtrue [dr::bench::db20 [expr {2.0 * $fout / $vs}]]
    if {$ain <= 0 || $aout <= 0} {return [list [pav_of $vs] -999 -999 $gtrue 0]}
    set pin [expr {10.0 * log10($ain * $ain / (2.0 * $r0) / 1e-3)}]
    return [list [pav_of $vs] $pin [dr::bench::db20 [expr {$aout / $ain}]] $gtrue [expr {$k1 && $k2}]]
}

# parse_compression: per corner the points, the tap-read input P1dB (in the
# input tap's power), the true input P1dB (available power) and their
# difference (99 dB when either is not found in the sweep).
proc dr::tap::parse_compression {ctx decks} {
    set curves [curves_of $decks compcurve]
    set d [dict create]
    foreach e $decks {
        lassign $e - deck c
        if {[string match "*compcurve_*" $deck]} continue
        set n [dr::bench::corner_name $c]
        set pts {}; set ok 1
        foreach r [dr::ngspice::res_lines $deck] {
            switch [lindex $r 0] {
                ped {lassign [lrange $r 1 2] p1 p2}
                pt  {lappend pts [comp_point $r [dict get $curves $n] $p1 $p2]}
            }
        }
        set tap [p1db_of [lmap p $pts {expr {[lindex $p 1] > -900 ? [lrange $p 1 2] : [continue]}}]]
        set true [p1db_of [lmap p $pts {list [lindex $p 0] [lindex $p 3]}]]
        foreach p $pts {if {![lindex $p 4]} {set ok 0}}
        dict set d corners $n $c
        dict set d points $n $pts
        dict set d curve $n [dict get $curves $n]
        dict set d p1db_tap $n $tap
        dict set d p1db_true $n $true
        dict set d settled_ok $n $ok
        dict set d p1db_err $n [expr {"none" in [list $tap $true] ? 99.0 : abs($tap - $true)}]
    }
    return $d
}
