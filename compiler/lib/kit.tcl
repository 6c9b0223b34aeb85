# kit.tcl -- values read from the IHP SG13G2 model files under $PDK_ROOT.
# Nothing here is retyped from the manual: each proc parses the kit file.

namespace eval dr::kit {}

# kit_root: returns $PDK_ROOT/ihp-sg13g2, or errors with one line.
proc dr::kit::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set (need \$PDK_ROOT/ihp-sg13g2)"
    }
    set r [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $r]} {error "PDK not found: $r missing"}
    return $r
}

proc dr::kit::models {} {
    return [file join [root] libs.tech ngspice models]
}

# param_in_lib: value of `.param NAME = VALUE` inside section SECTION of FILE.
proc dr::kit::param_in_lib {file section name} {
    set fh [open [file join [models] $file]]
    set txt [read $fh]
    close $fh
    set in 0
    foreach line [split $txt \n] {
        if {[regexp -nocase "^\\s*\\.lib\\s+$section\\s*$" $line]} {set in 1; continue}
        if {$in && [regexp -nocase {^\s*\.endl} $line]} {break}
        if {$in && [regexp -nocase "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)" $line -> v]} {
            return $v
        }
    }
    error "kit: .param $name not found in section $section of $file"
}

# rppd sheet resistance [ohm/sq] at a resistor corner (res_typ, res_bcs, res_wcs).
proc dr::kit::rsh_rppd {{corner res_typ}} {
    return [param_in_lib cornerRES.lib $corner rsh_rppd]
}

# cap_cmim area density [F/m^2] at a cap corner.
proc dr::kit::cmim_carea {{corner cap_typ}} {
    return [param_in_lib cornerCAP.lib $corner cap_carea]
}
