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
#   limit   the project's limit;  limit_corners (optional) away from typical
#   reason  why the project limit differs from the brief ("" when it does not)
#   bench   the bench that measures it
#   from    {BENCH FIGURE SCALE}: corner values of FIGURE in BENCH.dat, times
#           SCALE; without it the kind's hook measure_<id> measures the row
#   temps   (optional) temperatures [C] whose failures fail the check; a
#           failure elsewhere is listed as unmet, with the written reason
#           named by `scope` (a key of the spec's scope reasons)
#   when    (optional) {KEY VALUES}: failures fail the check only for
#           variants whose KEY is one of VALUES; for the others they are
#           listed as unmet, with the reason named by `when_scope`
#
# A measurement is a dict {values {corner value ...} corners {corner cdict
# ...} note TEXT}; a corner without a corner dict (layout) is typical.

namespace eval dr::spec {
    variable kinds {max min monotonic report}
    variable fields {figure unit kind brief limit reason bench}
}

# of: dict {rows ROWS scope SCOPE} of variant D: its rows (empty when the
# size has no spec yet) and the written reasons of the scope cuts.
proc dr::spec::of {d} {
    variable kinds; variable fields
    set s [dr::kind::call [dict get $d kind] spec $d]
    dict for {id r} [dict get $s rows] {
        foreach f $fields {
            if {![dict exists $r $f]} {error "spec row '$id' of kind [dict get $d kind] has no '$f'"}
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

# in_scope: 1 when a failure of row R at corner dict C fails the check for
# variant D (the row's temps and when).
proc dr::spec::in_scope {r c d} {
    if {[dict exists $r temps] && [dict size $c] && [dict get $c temp] ni [dict get $r temps]} {return 0}
    return [variant_in_scope $r $d]
}

# variant_in_scope: 1 unless row R's `when` excludes variant D.
proc dr::spec::variant_in_scope {r d} {
    if {![dict exists $r when]} {return 1}
    lassign [dict get $r when] k values
    return [expr {[dict exists $d $k] && [dict get $d $k] in $values}]
}

# scope_key: the key of the written reason why row R's failures are only
# listed for variant D (when_scope when `when` excludes D, else scope).
proc dr::spec::scope_key {r d} {
    set k [expr {[variant_in_scope $r $d] ? "scope" : "when_scope"}]
    return [expr {[dict exists $r $k] ? [dict get $r $k] : "scope"}]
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

# judge: the result dict of row R from measurement M for variant D:
#   status PASS | FAIL | REPORT;  value corner margin typ: the in-scope
#   corner with the least margin;  unmet: {corner value} of every corner that
#   misses the limit outside the scope (or, for report rows, anywhere);
#   n typical min max: the spread over the corners.
proc dr::spec::judge {d r m} {
    set worst ""; set unmet {}; set fail 0; set vals {}
    dict for {n v} [dict get $m values] {
        set c [expr {[dict exists $m corners $n] ? [dict get $m corners $n] : {}}]
        set typ [expr {![dict size $c] || [dr::bench::is_typical $n]}]
        set ok [meets $r $v $typ]
        set mg [margin $r $v $typ]
        lappend vals $v
        if {[dict get $r kind] eq "report" || ![in_scope $r $c $d]} {
            if {!$ok} {lappend unmet [list $n $v [limit $r $typ]]}
            continue
        }
        if {!$ok} {set fail 1}
        set key [expr {$mg eq "" ? ($ok ? 1 : -1) : $mg}]
        if {$worst eq "" || $key < [lindex $worst 2]} {set worst [list $v $n $key $typ]}
    }
    if {![llength $vals]} {error "no value measured"}
    set status [expr {[dict get $r kind] eq "report" ? "REPORT" : ($fail ? "FAIL" : "PASS")}]
    if {$worst eq ""} {set worst [list [lindex $vals 0] [lindex [dict keys [dict get $m values]] 0] "" 1]}
    lassign $worst v n mg typ
    if {[dict get $r kind] eq "monotonic"} {set mg ""}
    return [dict create status $status value $v corner $n margin $mg typ $typ unmet $unmet \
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
