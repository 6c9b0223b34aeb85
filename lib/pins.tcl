# pins.tcl -- the pin table of a variant, from its kind's `pins` hook: one
# record {name dir use side} per pin, in the one order every view uses.
#   dir   input | output | inout      (LEF DIRECTION, xschem in/out/inout)
#   use   signal | ground | power     (LEF USE)
#   side  left | right | top | bottom (xschem symbol)

namespace eval dr::pins {
    variable dirs  {input output inout}
    variable uses  {signal ground power}
    variable sides {left right top bottom}
}

# table: the checked pin records of variant D.
proc dr::pins::table {d} {
    variable dirs; variable uses; variable sides
    set t [dr::kind::call [dict get $d kind] pins $d]
    foreach p $t {
        lassign $p name dir use side
        if {$dir ni $dirs || $use ni $uses || $side ni $sides} {
            error "pins: pin '$name' of kind [dict get $d kind] has {$dir $use $side}, allowed [join $dirs |] / [join $uses |] / [join $sides |]"
        }
    }
    return $t
}

# names: the pin names of variant D, in order.
proc dr::pins::names {d} {
    return [lmap p [table $d] {lindex $p 0}]
}

# field: FIELD (dir|use|side) of pin NAME of variant D.
proc dr::pins::field {d name field} {
    set i [lsearch {name dir use side} $field]
    foreach p [table $d] {
        if {[lindex $p 0] eq $name} {return [lindex $p $i]}
    }
    error "pins: no pin '$name' in [dict get $d name]"
}
