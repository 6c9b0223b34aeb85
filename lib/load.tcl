# load.tcl -- sources the compiler's shared library in dependency order.
# Tools start with:  source [file join <root> lib load.tcl]

foreach dr_lib_file {io registry kit kind variant pins netlist} {
    source [file join [file dirname [file normalize [info script]]] $dr_lib_file.tcl]
}
unset dr_lib_file
