# variant.tcl -- reads one variant file as data (never evaluated) and checks
# it against the key table of its kind.  Every failure is one line:
#   "<file>: key '<k>' = '<value>' <what>, allowed <range>"
#
# Key table of a kind (variable `keys` in blocks/<kind>/kind.tcl), per key:
#   type    int | real | enum | name
#   min max unit   range of int/real keys;  values  the choices of an enum
#   default the value when the key is absent (no default = required)
#   when    {KEY VALUE}: the key belongs to the variant only when KEY = VALUE
#   alt     name of a group of alternative spellings: the kind's variable
#           `alternatives` maps it to lists of keys, exactly one list given
#   why     where the range comes from (kit rule, brief, project choice)

namespace eval dr::variant {
    # keys every kind has
    variable common {
        kind {type enum why "block kind (lib/registry.tcl)"}
        name {type name why "variant name: the file's base name, [a-z][a-z0-9_]{0,31}"}
    }
    variable max_len 24          ;# characters of a number: longer is not a size
}

# short: VALUE shortened for an error line.
proc dr::variant::short {v} {
    if {[string length $v] > 24} {return "[string range $v 0 20]..."}
    return $v
}

# words: the key/value words of FILE's text (comment lines dropped), with
# duplicate keys and malformed text reported.
proc dr::variant::words {file} {
    if {![file readable $file]} {error "$file: cannot read variant file"}
    set body {}
    foreach line [split [dr::io::slurp $file] \n] {
        if {![regexp {^\s*#} $line]} {append body $line \n}
    }
    if {![string is list $body]} {error "$file: not a Tcl dict (unbalanced braces or quotes)"}
    if {[llength $body] % 2} {error "$file: not a Tcl dict (odd number of words: every key needs one value)"}
    set seen {}
    foreach {k v} $body {
        if {[dict exists $seen $k]} {error "$file: key '$k' given twice, allowed once"}
        dict set seen $k $v
    }
    return $seen
}

# load: the validated dict of FILE, defaults merged, derived keys resolved by
# the kind's `resolve` hook.
proc dr::variant::load {file} {
    set d [words $file]
    if {![dict exists $d kind]} {
        error "$file: key 'kind' missing (required), allowed [join [dict keys $::dr::registry::kinds] |]"
    }
    set kind [dict get $d kind]
    if {$kind ni [dict keys $::dr::registry::kinds]} {
        error "$file: key 'kind' = '[short $kind]' unknown, allowed [join [dict keys $::dr::registry::kinds] |]"
    }
    dr::kind::load $kind
    set table [table $kind]
    check_names $file $d $table
    set d [apply_defaults $file $d $table]
    dict for {k spec} $table {
        if {[dict exists $d $k]} {check_value $file $k [dict get $d $k] $spec}
    }
    check_alternatives $file $d $kind
    if {[dr::kind::has $kind check]} {dr::kind::call $kind check $file $d}
    check_file_name $file $d
    if {[dr::kind::has $kind resolve]} {set d [dr::kind::call $kind resolve $d]}
    return $d
}

# table: the full key table of KIND (common keys first).
proc dr::variant::table {kind} {
    variable common
    set t [dict merge $common [dr::kind::var $kind keys]]
    dict set t kind values [dict keys $::dr::registry::kinds]
    return $t
}

# check_names: every key of D is a key of its kind.
proc dr::variant::check_names {file d table} {
    foreach k [dict keys $d] {
        if {[dict exists $table $k]} continue
        set other {}
        dict for {kind -} $::dr::registry::kinds {
            if {[dict exists [dr::kind::var $kind keys] $k]} {lappend other $kind}
        }
        set why [expr {[llength $other] ? "is a key of kind [join $other {, }], not of kind [dict get $d kind]" : "unknown"}]
        error "$file: key '[short $k]' $why, allowed keys: [join [lsort [dict keys $table]] { }]"
    }
}

# apply_defaults: D with the defaults of absent keys; a required key that is
# missing, or a key given outside its `when` condition, is an error.
proc dr::variant::apply_defaults {file d table} {
    dict for {k spec} $table {
        set on 1
        if {[dict exists $spec when]} {
            lassign [dict get $spec when] wk wv
            set on [expr {[dict exists $d $wk] && [dict get $d $wk] eq $wv}]
            if {!$on && [dict exists $d $k]} {
                error "$file: key '$k' = '[short [dict get $d $k]]' set with $wk [expr {[dict exists $d $wk] ? [dict get $d $wk] : "unset"}], allowed only with $wk $wv"
            }
        }
        if {!$on || [dict exists $d $k] || [dict exists $spec alt]} continue
        if {![dict exists $spec default]} {error "$file: key '$k' missing (required), allowed [range_text $spec]"}
        dict set d $k [dict get $spec default]
    }
    return $d
}

# range_text: the allowed range of a key spec, as an error line prints it.
proc dr::variant::range_text {spec} {
    switch [dict get $spec type] {
        enum {return [join [dict get $spec values] |]}
        name {return {[a-z][a-z0-9_]{0,31}}}
        default {return [string trim "[dict get $spec min]..[dict get $spec max] [dict get $spec unit]"]}
    }
}

# check_value: one key's value against its spec: decimal numbers only (no hex,
# NaN, Inf, no more than max_len characters), inside the range.
proc dr::variant::check_value {file k v spec} {
    variable max_len
    set type [dict get $spec type]
    set head "$file: key '$k' = '[short $v]'"
    set allowed [range_text $spec]
    switch $type {
        enum {if {$v ni [dict get $spec values]} {error "$head invalid, allowed $allowed"}}
        name {if {![regexp {^[a-z][a-z0-9_]{0,31}$} $v]} {error "$head invalid, allowed $allowed"}}
        int - real {
            if {[string length $v] > $max_len} {error "$head too long ([string length $v] characters), allowed $allowed"}
            set re [expr {$type eq "int" ? {^[+-]?[0-9]+$} : {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]{1,3})?$}}]
            if {![regexp $re $v]} {
                error "$head not a decimal [expr {$type eq "int" ? "integer" : "number"}], allowed $allowed"
            }
            if {$v < [dict get $spec min] || $v > [dict get $spec max]} {error "$head out of range, allowed $allowed"}
        }
    }
}

# check_alternatives: of each group of alternative key lists, exactly one
# list is given whole (for example c1 in fF, or the plate c1_w and c1_l).
proc dr::variant::check_alternatives {file d kind} {
    if {![info exists ::dr::${kind}::alternatives]} return
    dict for {group lists} [dr::kind::var $kind alternatives] {
        set given {}
        foreach keys $lists {
            set have [lmap k $keys {expr {[dict exists $d $k] ? $k : [continue]}}]
            if {[llength $have] && [llength $have] < [llength $keys]} {
                set miss [lmap k $keys {expr {$k in $have ? [continue] : $k}}]
                error "$file: key '[lindex $miss 0]' missing (with [join $have { }]), allowed one of: [join [lmap l $lists {join $l { and }}] { | }]"
            }
            if {[llength $have]} {lappend given $keys}
        }
        set choices [join [lmap l $lists {join $l { and }}] { | }]
        if {[llength $given] > 1} {
            error "$file: key '[lindex $given 1 0]' given with '[lindex $given 0 0]', allowed one of: $choices"
        }
        if {![llength $given]} {error "$file: key '[lindex $lists 0 0]' missing (required), allowed one of: $choices"}
    }
}

# check_file_name: a variant's name is its file's base name, so two files
# never write the same build/<name>/.
proc dr::variant::check_file_name {file d} {
    set base [file rootname [file tail $file]]
    if {[dict get $d name] ne $base} {
        error "$file: key 'name' = '[short [dict get $d name]]' differs from the file name, allowed $base"
    }
}

# cell: the variant's unique top-cell name (two variants can share a chip).
proc dr::variant::cell {d} {
    return "dr_[dict get $d name]"
}
