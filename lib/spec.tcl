# spec.tcl -- the specification engine: the spec rows of a variant (its
# kind's `spec` hook), the measurement of each row from the bench results,
# and the judgement of every corner against the row's limit.
#
# Spec row (dict), written by the kind:
#   figure  what is measured (one name used by bench, check and datasheet)
#   unit    unit of limit and measurement
#   kind    max | min | monotonic | report (report: compared with `limit`,
#           in the sense `sense` max|min, never failed; see the unmet list)
#   brief   the brief's figure, printed as given ("-" when the brief has none)
#   limit   the limit, judged at every corner the benches run;
#           limit_corners (optional, project rows of kinds that are not a
#           detector only) away from typical
#   reason  the engineering reason of a row the project adds ("" for a row
#           of the specification)
#   bench   the bench that measures it
#   from    {BENCH FIGURE SCALE}: corner values of FIGURE in BENCH.dat, times
#           SCALE; without it the kind's hook measure_<id> measures the row
#
# A measurement is a dict {values {corner value ...} corners {corner cdict
# ...} note TEXT}; a corner without a corner dict (layout) is typical.
# Every corner of a measurement is judged: a row FAILs when one corner
# misses, and the unmet list (lib/unmet.tcl) lists it with its number.

namespace eval dr::spec {
    variable kinds {max min monotonic report}
    variable fields {figure unit kind brief limit reason bench}
    # fields of a pass/fail scope, which no row may carry: every corner,
    # temperature and mode the benches run is judged
    variable gone {temps when when_scope}
}

# of: dict {rows ROWS scope NOTES} of variant D: its rows (empty when the
# size has no spec yet) and the written notes its rows refer to by name.
proc dr::spec::of {d} {
    variable kinds; variable fields; variable gone
    set s [dr::kind::call [dict get $d kind] spec $d]
    dict for {id r} [dict get $s rows] {
        foreach f $fields {
            if {![dict exists $r $f]} {error "spec row '$id' of kind [dict get $d kind] has no '$f'"}
        }
        foreach f $gone {
            if {[dict exists $r $f]} {error "spec row '$id' of kind [dict get $d kind]: field '$f' narrows where the row is judged; every corner and mode is"}
        }
        if {[dict get $r kind] ni $kinds} {error "spec row '$id': kind '[dict get $r kind]', allowed [join $kinds |]"}
    }
    return $s
}

# rc_rows: dict id -> row, in the kind's order, of the rows that D's kind
# names in its variable rc_rows and D's spec has (compared on the R+C
# extraction, lib/rc_compare.tcl).
proc dr::spec::rc_rows {d} {
    set have [dict get [of $d] rows]
    set r [dict create]
    foreach id [dr::kind::var [dict get $d kind] rc_rows] {
        if {[dict exists $have $id]} {dict set r $id [dict get $have $id]}
    }
    return $r
}

# limit: the limit of row R at typical (TYP 1) or at a corner (TYP 0).
proc dr::spec::limit {r {typ 1}} {
    if {!$typ && [dict exists $r limit_corners]} {return [dict get $r limit_corners]}
    return [dict get $r limit]
}

# sense: max or min: the direction a row's value must keep to.
proc dr::spec::sense {r} {
    set k [dict get $r kind]
    if {$k eq "report"} {return [expr {[dict exists $r sense] ? [dict get $r sense] : "max"}]}
    return $k
}

# margin: signed margin of VALUE against row R (positive = inside), "" for
# a monotonic row.
proc dr::spec::margin {r value {typ 1}} {
    switch [sense $r] {
        max     {return [expr {[limit $r $typ] - $value}]}
        min     {return [expr {$value - [limit $r $typ]}]}
        default {return ""}
    }
}

# meets: 1 when VALUE meets row R (a monotonic row: the value 1).
proc dr::spec::meets {r value {typ 1}} {
    if {[dict get $r kind] eq "monotonic"} {return [expr {$value == 1}]}
    return [expr {[margin $r $value $typ] >= 0}]
}

# measure: the measurement of row ID (dict R) of variant D from the bench
# results in DIR.
proc dr::spec::measure {d id r dir} {
    set kind [dict get $d kind]
    if {[dr::kind::has $kind measure_$id]} {return [dr::kind::call $kind measure_$id $d $dir]}
    if {![dict exists $r from]} {error "spec row '$id' has neither 'from' nor a hook measure_$id"}
    lassign [dict get $r from] bench fig scale
    if {$bench eq "layout"} {return [measure_layout $d $dir]}
    set dat [dr::bench::read_dat $dir $bench]
    set vals {}
    dict for {n v} [dict get $dat $fig] {
        if {[string is double -strict $v]} {lappend vals $n [expr {$v * $scale}]}
    }
    return [dict create values $vals corners [dict get $dat corners] note ""]
}

# judge: the result dict of row R from measurement M:
#   status PASS | FAIL | REPORT;  value corner margin typ: the corner with
#   the least margin;  fails: {corner value limit} of every corner that
#   misses the limit (a report row: unmet, the same list);  n typical min
#   max: the spread over the corners.
proc dr::spec::judge {r m} {
    set worst ""; set miss {}; set vals {}
    dict for {n v} [dict get $m values] {
        set c [expr {[dict exists $m corners $n] ? [dict get $m corners $n] : {}}]
        set typ [expr {![dict size $c] || [dr::bench::is_typical $n]}]
        set ok [meets $r $v $typ]
        set mg [margin $r $v $typ]
        lappend vals $v
        if {!$ok} {lappend miss [list $n $v [limit $r $typ]]}
        set key [expr {$mg eq "" ? ($ok ? 1 : -1) : $mg}]
        if {$worst eq "" || $key < [lindex $worst 2]} {set worst [list $v $n $key $typ]}
    }
    if {![llength $vals]} {error "no value measured"}
    set report [expr {[dict get $r kind] eq "report"}]
    set status [expr {$report ? "REPORT" : ([llength $miss] ? "FAIL" : "PASS")}]
    lassign $worst v n mg typ
    if {[dict get $r kind] eq "monotonic"} {set mg ""}
    return [dict create status $status value $v corner $n margin $mg typ $typ \
        fails [expr {$report ? {} : $miss}] unmet [expr {$report ? $miss : {}}] \
        n [llength $vals] typical [typical_value $m] min [tcl::mathfunc::min {*}$vals] \
        max [tcl::mathfunc::max {*}$vals] note [dict get $m note] values [dict get $m values]]
}

# limit_text: the project limit of row R as pages print it.
proc dr::spec::limit_text {r} {
    set u [dict get $r unit]
    set op [dict get {max "<= " min ">= " monotonic "" report ""} [sense $r]]
    set t [string trim "$op[dict get $r limit] $u"]
    if {[dict exists $r limit_corners]} {append t " typical; $op[dict get $r limit_corners] $u over corners"}
    if {[dict get $r kind] eq "report"} {set t "reported against $t"}
    return $t
}

# shown: VALUE as pages print it for row R (a monotonic row's 1/0 as words).
proc dr::spec::shown {r value} {
    if {[dict get $r kind] eq "monotonic" && [string is double -strict $value]} {
        return [expr {$value == 1 ? "monotonic" : "not monotonic"}]
    }
    return $value
}

# typical_value: the value of measurement M at the typical corner (or its
# only value), "" when it has none.
proc dr::spec::typical_value {m} {
    set v [dict get $m values]
    set t [dr::bench::typical_name]
    if {[dict exists $v $t]} {return [dict get $v $t]}
    if {[dict size $v] == 1} {return [lindex $v 1]}
    return ""
}

# measure_layout: the drawn area [um^2] (first number of area.txt, beside
# the bench results or in build/<v>/, written by verify/area.sh).
proc dr::spec::measure_layout {d dir} {
    set p [file join $dir area.txt]
    if {![file readable $p]} {set p [file join $::dr::io::ROOT build [dict get $d name] area.txt]}
    if {![file readable $p]} {error "no build/[dict get $d name]/area.txt (make area VARIANT=[dict get $d name])"}
    set a [lindex [dr::io::slurp $p] 0]
    if {![string is double -strict $a]} {error "[dr::io::rel $p] has no area"}
    return [dict create values [list layout $a] corners {} note ""]
}
