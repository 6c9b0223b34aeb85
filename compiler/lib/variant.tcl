# variant.tcl -- read one variant dict and check every key against dr::rules.
# Each failure is one line: "<file>: key '<k>' <what>, allowed <range>".

namespace eval dr::variant {}

# load: reads FILE (a Tcl dict literal, comments allowed) and returns the
# validated dict merged over the defaults.  Errors name the key.
proc dr::variant::load {file} {
    if {![file readable $file]} {error "$file: cannot read variant file"}
    set fh [open $file]
    set txt [read $fh]
    close $fh
    # strip comment lines, keep the dict
    set body {}
    foreach line [split $txt \n] {
        if {[regexp {^\s*#} $line]} continue
        append body $line \n
    }
    if {[catch {dict size $body} n]} {
        error "$file: not a Tcl dict (odd number of words or unbalanced braces)"
    }
    return [check $file [dict merge $::dr::rules::defaults $body]]
}

# check: validates dict D (from FILE) and returns it; first bad key errors.
proc dr::variant::check {file d} {
    set known [concat $::dr::rules::required [dict keys $::dr::rules::defaults] \
        [dict keys $::dr::rules::range] [dict keys $::dr::rules::enums]]
    foreach k [dict keys $d] {
        if {$k ni $known} {
            error "$file: key '$k' unknown, allowed keys: [lsort -unique $known]"
        }
    }
    foreach k $::dr::rules::required {
        if {![dict exists $d $k]} {error "$file: key '$k' missing (required)"}
    }
    if {![regexp {^[a-z][a-z0-9_]{0,31}$} [dict get $d name]]} {
        error "$file: key 'name' = '[dict get $d name]' invalid, allowed \[a-z\]\[a-z0-9_\]{0,31}"
    }
    dict for {k lim} $::dr::rules::enums {
        set v [dict get $d $k]
        if {$v ni $lim} {error "$file: key '$k' = '$v' invalid, allowed [join $lim {|}]"}
    }
    set ranges [dict merge $::dr::rules::range $::dr::rules::atten_range]
    dict for {k lim} $ranges {
        if {![dict exists $d $k]} continue
        lassign $lim lo hi unit
        set v [dict get $d $k]
        set isint [expr {$k in {stages nf pair attenuator}}]
        if {$isint ? ![string is integer -strict $v] : ![string is double -strict $v]} {
            error [string trimright "$file: key '$k' = '$v' not a number, allowed $lo..$hi $unit"]
        }
        if {$v < $lo || $v > $hi} {
            error [string trimright "$file: key '$k' = $v out of range, allowed $lo..$hi $unit"]
        }
    }
    if {[dict get $d body] eq "tied" && [dict get $d vbody] != 0.6 && [dict get $d vbody] != 0} {
        error "$file: key 'vbody' = [dict get $d vbody] set with body tied, allowed only with body forward"
    }
    if {[dict get $d pair] && [dict get $d attenuator]} {
        error "$file: key 'attenuator' = 1 with pair = 1, allowed one option per variant"
    }
    # the W of one finger must stay above the kit minimum
    set wf [expr {[dict get $d w] / double([dict get $d nf])}]
    if {$wf < [lindex [dict get $::dr::rules::range w] 0]} {
        error "$file: key 'nf' = [dict get $d nf] gives finger W $wf um, allowed w/nf >= [lindex [dict get $::dr::rules::range w] 0] um"
    }
    return $d
}

# cell: the variant's unique top-cell name (two variants can share a chip).
proc dr::variant::cell {d} {
    return "dr_[dict get $d name]"
}
