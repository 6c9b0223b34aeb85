# json.tcl -- a small JSON writer for the plot specs (lib/plot.py reads them).
# Values are built bottom-up: each proc returns JSON text.

namespace eval dr::json {}

# str: a JSON string of S.
proc dr::json::str {s} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n \t \\t} $s]\""
}

# num: a JSON number of X (an error when X is not a finite number).
proc dr::json::num {x} {
    if {![string is double -strict $x] || $x != $x || abs($x) == Inf} {error "json: '$x' is not a finite number"}
    return [format %.10g $x]
}

# nums: a JSON array of the numbers in list L.
proc dr::json::nums {l} {
    return "\[[join [lmap x $l {num $x}] ,]\]"
}

# arr: a JSON array of the JSON values in list L.
proc dr::json::arr {l} {
    return "\[[join $l ,]\]"
}

# bool: true or false.
proc dr::json::bool {b} {
    return [expr {$b ? "true" : "false"}]
}

# obj: a JSON object of key / JSON-value pairs.
proc dr::json::obj {args} {
    return "\{[join [lmap {k v} $args {string cat [str $k] : $v}] ,]\}"
}

# axis: the axis object of lib/plot.py.
proc dr::json::axis {label unit {log 0}} {
    return [obj label [str $label] unit [str $unit] log [bool $log]]
}
