# extract_flat.tcl -- Magic Tcl, sourced by verify/pex.tcl and by kinds that
# extract a part of their cell (blocks/loopback/model/subpex.tcl): the one
# extraction sequence of the project.

namespace eval dr::pex {}

# extract_flat: flattens the loaded top cell CELL into itself and writes its
# parasitic netlist (capacitance, coupling and to substrate, no threshold;
# devices as X-calls of the kit subcircuits, one flat .subckt CELL) to OUT.
# Flattened first: Magic extracts the isolated p-well body only when the
# devices and the well are in one cell.
proc dr::pex::extract_flat {cell out} {
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat
    cellname delete $cell
    cellname rename ${cell}_flat $cell
    select top cell
    extract style ngspice()
    extract do capacitance
    extract do coupling
    extract do adjust
    extract all
    ext2spice lvs
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice hierarchy off
    ext2spice scale off
    ext2spice subcircuit top on
    ext2spice -o $out
}
