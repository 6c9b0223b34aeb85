# extract_flat.tcl -- Magic Tcl, sourced by verify/pex.tcl and by kinds that
# extract a part of their cell (blocks/loopback/model/subpex.tcl): the one
# extraction sequence of the project.

namespace eval dr::pex {}

# Resistance: below this (ohm) extresist keeps no resistor.  On tap4_fwd
# 1 ohm left 86 of 407 resistors and the same output to 6 digits
# (0.386117 V against 0.386116 V at 0.3 V peak, tt/27 C), with 1.4x less
# simulation time than the full network (measured on Magic's netlist, before
# verify/rc_merge.tcl).
namespace eval dr::pex {variable r_threshold_ohm 1}
source [file join [file dirname [file normalize [info script]]] rc_merge.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] lib io.tcl]

# extract_flat: flattens the loaded top cell CELL into itself and writes its
# parasitic netlist to OUT, one flat .subckt CELL, devices as X-calls of
# the kit subcircuits.  MODE c (the sign-off netlist): capacitance
# (coupling and to substrate, no threshold).  MODE rc: that, and the
# resistance of every net (extresist: each net's network between its device
# terminals and pins),
# merged by verify/rc_merge.tcl so that no capacitance counts twice; the
# substrate net is GND.  Flattened first: Magic extracts the isolated
# p-well body only when the devices and the well are in one cell.
proc dr::pex::extract_flat {cell out {mode c} {gnd gnd}} {
    if {$mode ni {rc c}} {error "extract_flat: mode '$mode', allowed rc|c"}
    flatten_top $cell
    extract style ngspice()
    extract do capacitance
    extract do coupling
    extract do adjust
    extract all
    set c_out [expr {$mode eq "c" ? $out : "$out.c"}]
    write_netlist $c_out off
    if {$mode eq "c"} return
    extract do resistance
    extract all
    extract_resistance
    write_netlist $out.rc on
    dr::io::write_atomic $out [dr::rcmerge::merge [dr::io::slurp $out.rc] [dr::io::slurp $c_out] $gnd]
}

# flatten_top: the loaded cell CELL, flattened, under its own name.
proc dr::pex::flatten_top {cell} {
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat
    cellname delete $cell
    cellname rename ${cell}_flat $cell
    select top cell
}

# write_netlist: Magic's netlist of the extracted top cell to OUT; EXTRESIST
# on includes the resistor networks of extract_resistance.
proc dr::pex::write_netlist {out extresist} {
    ext2spice lvs
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice hierarchy off
    ext2spice scale off
    ext2spice subcircuit top on
    ext2spice extresist $extresist
    ext2spice -o $out
}

# extract_resistance: the resistor network of every net of the extracted
# top cell (.sim and .res.ext beside the .ext files).
proc dr::pex::extract_resistance {} {
    variable r_threshold_ohm
    ext2sim labels on
    ext2sim
    extresist threshold $r_threshold_ohm
    extresist all
}
