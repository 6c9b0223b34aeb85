# kit.tcl -- values read from the IHP SG13G2 kit under $PDK_ROOT.  Nothing
# here is retyped from the manual: each proc parses a kit file.

namespace eval dr::kit {
    variable drc_cache {}   ;# rule ID -> value, read once from the tech JSON
}

# root: $PDK_ROOT/ihp-sg13g2, or a one-line error.
proc dr::kit::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set (need \$PDK_ROOT/ihp-sg13g2)"
    }
    set r [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $r]} {error "PDK not found: $r missing"}
    return $r
}

# models: the kit's ngspice model folder.
proc dr::kit::models {} {
    return [file join [root] libs.tech ngspice models]
}

# param_in_lib: value of `.param NAME = VALUE` inside section SECTION of FILE
# (a file of the model folder).
proc dr::kit::param_in_lib {file section name} {
    set in 0
    foreach line [split [dr::io::slurp [file join [models] $file]] \n] {
        if {[regexp -nocase "^\\s*\\.lib\\s+$section\\s*$" $line]} {set in 1; continue}
        if {$in && [regexp -nocase {^\s*\.endl} $line]} {break}
        if {$in && [regexp -nocase "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)" $line -> v]} {
            return [expr $v]
        }
    }
    error "kit: .param $name not found in section $section of $file"
}

# rsh_rppd: rppd sheet resistance [ohm/sq] at a resistor corner.
proc dr::kit::rsh_rppd {{corner res_typ}} {
    return [param_in_lib cornerRES.lib $corner rsh_rppd]
}

# cmim_area_fF: cap_cmim area density [fF/um^2] at a cap corner (cap_carea;
# the model scales W and L to um, so the kit's figure is per um^2).
proc dr::kit::cmim_area_fF {{corner cap_typ}} {
    return [expr {[param_in_lib cornerCAP.lib $corner cap_carea] * 1e15}]
}

# cmim_perim_fF: cap_cmim perimeter term [fF/um] (CJSW of model cmim_core).
proc dr::kit::cmim_perim_fF {} {
    set t [dr::io::slurp [file join [models] capacitors_mod.lib]]
    if {![regexp -nocase {\.model\s+cmim_core\s+C\s*\(([^)]*)\)} $t -> body]
        || ![regexp -nocase {CJSW\s*=\s*(\S+)} $body -> v]} {
        error "kit: CJSW of cmim_core not found in capacitors_mod.lib"
    }
    return [expr {$v * 1e15}]
}

# drc: value [um] of the kit DRC rule ID (e.g. M1_b, MIM_c) from the deck's
# tech JSON (rule_decks/sg13g2_tech_default.json); errors on an unknown ID.
proc dr::kit::drc {id} {
    variable drc_cache
    if {![dict size $drc_cache]} {
        set f [file join [root] libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
        foreach {- k v} [regexp -all -inline {"([A-Za-z0-9_.]+)"\s*:\s*([-0-9.eE+]+)} [dr::io::slurp $f]] {
            dict set drc_cache $k $v
        }
    }
    if {![dict exists $drc_cache $id]} {error "kit: DRC rule '$id' not in the tech JSON"}
    return [dict get $drc_cache $id]
}
