# compare.tcl -- page comparison shared by the tests that hold a committed
# page equal to a regeneration.

# differ_at: 0 when pages A and B agree, else the number of the first line
# that differs: text equal, numbers within 1 % + 0.01 (a machine with other
# floating-point last digits agrees; a stale page does not).
proc differ_at {a b} {
    set re {-?[0-9]+\.?[0-9]*(?:[eE][-+]?[0-9]+)?}
    set i 0
    foreach la [split $a \n] lb [split $b \n] {
        incr i
        if {$la eq $lb} continue
        if {[regsub -all -- $re $la # sa] != [regsub -all -- $re $lb # sb] || $sa ne $sb} {return $i}
        foreach x [regexp -all -inline -- $re $la] y [regexp -all -inline -- $re $lb] {
            if {abs($x - $y) > 0.01 * max(abs($x), abs($y)) + 0.01} {return $i}
        }
    }
    return 0
}

# stale_msg: "" when the committed page COMMITTED equals the built BUILT,
# else one line naming the first differing line.
proc stale_msg {committed built} {
    if {![file readable $committed]} {return "$committed not committed (make docs)"}
    if {![file readable $built]} {return "$built missing (make check builds it)"}
    set a [dr::io::slurp $committed]; set b [dr::io::slurp $built]
    set i [differ_at $a $b]
    if {!$i} {return ""}
    return "$committed is stale at line $i ('[string range [lindex [split $a \n] $i-1] 0 80]' vs '[string range [lindex [split $b \n] $i-1] 0 80]'); run make docs"
}
