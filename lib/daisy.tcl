#!/usr/bin/env tclsh
# daisy.tcl -- the DaisyRectifier compiler front end.
#   tclsh lib/daisy.tcl check   VARIANT.tcl
#   tclsh lib/daisy.tcl get     VARIANT.tcl KEY      (one value; also cell, pins, pin_table, kind_files,
#                                                     layout_faults, spec_faults)
#   tclsh lib/daisy.tcl netlist VARIANT.tcl OUTDIR   (writes <cell>.spice and <cell>.cdl)
#   tclsh lib/daisy.tcl makevars VARIANT.tcl ...     (make variables of each variant)
# Every error is one line on stderr and exit status 1; nothing is written
# unless the variant validates, and files are replaced atomically.

source [file join [file dirname [file normalize [info script]]] load.tcl]

# kind_files: the files of role ROLE of the kinds variant D loads (its own
# and those it builds on): core (kind.tcl), spec (spec.tcl), layout,
# benches, model (folders), datasheet (datasheet.tcl), all.
proc kind_files {d role} {
    set globs [dict get {core kind.tcl spec spec.tcl layout layout/* benches benches/*
        model model/* datasheet datasheet*.tcl all {* */*}} $role]
    set files {}
    foreach k [dr::kind::uses [dict get $d kind]] {
        foreach g $globs {
            lappend files {*}[lsort [glob -nocomplain -type f -directory [dr::kind::dir $k] $g]]
        }
    }
    return [lmap f $files {expr {[string match *.md $f] ? [continue] : [dr::io::rel $f]}}]
}

# get: one value of variant D (a key, or one of the derived names).
proc get {d file key} {
    switch -- $key {
        cell       {return [dr::variant::cell $d]}
        pins       {return [dr::pins::names $d]}
        pin_table  {return [join [lmap p [dr::pins::table $d] {join [lrange $p 0 2] :}]]}
        kind_files {return [kind_files $d all]}
        layout_faults - spec_faults {return [dr::kind::var [dict get $d kind] $key]}
        default {
            if {![dict exists $d $key]} {error "$file: key '$key' missing"}
            return [dict get $d $key]
        }
    }
}

# makevars: $(eval KIND_<v> := ...) $(eval K<ROLE>_<v> := files) for every
# variant file, on one line (the Makefile evaluates the output of $(shell)).
proc makevars {files} {
    set out {}
    set first [dict create]
    foreach f [lsort $files] {
        set d [dr::variant::load $f]
        set v [dict get $d name]
        if {![dict exists $first [dict get $d kind]] && [llength [dr::kind::var [dict get $d kind] spec_faults]]
            && [dict size [dict get [dr::kind::call [dict get $d kind] spec $d] rows]]} {
            dict set first [dict get $d kind] $v
        }
        lappend out "\$(eval KIND_$v := [dict get $d kind])"
        foreach role {core spec layout benches model datasheet} {
            lappend out "\$(eval K[string toupper $role]_$v := [join [kind_files $d $role]])"
        }
    }
    lappend out "\$(eval FAULT_SPEC_VARIANTS := [dict values $first])"
    return [join $out]
}

proc main {argv} {
    lassign $argv cmd file arg
    if {$cmd eq "" || $file eq ""} {error "usage: daisy.tcl check|get|netlist|makevars VARIANT.tcl ?ARG?"}
    if {$cmd eq "makevars"} {puts [makevars [lrange $argv 1 end]]; return}
    set d [dr::variant::load $file]
    switch -- $cmd {
        check   {puts "ok: [dict get $d name] (kind [dict get $d kind])"}
        get     {puts [get $d $file $arg]}
        netlist {
            if {$arg eq ""} {error "netlist needs OUTDIR"}
            set cell [dr::variant::cell $d]
            # both texts first, then write: a failure leaves old files intact
            set sp  [dr::netlist::spice $d]
            set cdl [dr::netlist::cdl $d]
            dr::io::write_atomic [file join $arg $cell.spice] $sp
            dr::io::write_atomic [file join $arg $cell.cdl] $cdl
        }
        default {error "unknown command '$cmd', allowed check|get|netlist|makevars"}
    }
}

dr::io::main {main $argv}
