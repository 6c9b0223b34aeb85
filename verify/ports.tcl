# ports.tcl -- inside Magic: the loaded cell's ports in the order of the
# variant's pin table (sourced by verify/pex.tcl and views/lef.tcl).

namespace eval dr::ports {}

# magic_ports: (inside Magic, the cell loaded) makes each of PINS (names, in
# pin-table order) port 1..N of the cell.  A pin drawn as a labelled
# rectangle comes back from the GDS as a port, but numbered in the GDS
# reader's own order, and a point label (the attenuator and the switch
# draw them) as a plain label: every pin is renumbered, through free
# numbers first.  WHO names the caller in an error.
proc dr::ports::in_table_order {pins who} {
    box 0 0 0 0
    set free [expr {[llength $pins] + 100}]
    foreach pass {free table} {
        set i 0
        foreach name $pins {
            incr i
            set n [expr {$pass eq "free" ? $free + $i : $i}]
            select clear
            if {[catch {findlabel $name} msg]} {error "$who: no label '$name' in the GDS: $msg"}
            set have [string is integer -strict [port index]]
            if {[catch {if {$have} {port index $n} else {port make $n}} msg]} {
                error "$who: label '$name' cannot become port $n: $msg"
            }
        }
    }
    select clear
}
