#!/usr/bin/env tclsh
# daisy.tcl -- the DaisyRectifier compiler front end.
#   tclsh compiler/daisy.tcl check   VARIANT.tcl
#   tclsh compiler/daisy.tcl get     VARIANT.tcl KEY      (prints one value; 'cell' and 'pins' too)
#   tclsh compiler/daisy.tcl netlist VARIANT.tcl OUTDIR   (writes <cell>.spice and <cell>.cdl)
# Every error is one line on stderr and exit status 1; nothing is written
# unless the variant validates, and files are replaced atomically.

set here [file dirname [file normalize [info script]]]
foreach f {rules kit variant atten netlist io} {source [file join $here lib $f.tcl]}

proc main {argv} {
    lassign $argv cmd file arg
    if {$cmd eq "" || $file eq ""} {error "usage: daisy.tcl check|get|netlist VARIANT.tcl ?ARG?"}
    set d [dr::variant::load $file]
    switch -- $cmd {
        check   {puts "ok: [dict get $d name]"}
        get {
            switch -- $arg {
                cell    {puts [dr::variant::cell $d]}
                pins    {puts [dr::netlist::pins $d]}
                default {
                    if {![dict exists $d $arg]} {error "$file: key '$arg' missing"}
                    puts [dict get $d $arg]
                }
            }
        }
        netlist {
            if {$arg eq ""} {error "netlist needs OUTDIR"}
            set cell [dr::variant::cell $d]
            # build both texts first, then write: a failure leaves old files intact
            set sp  [dr::netlist::spice $d]
            set cdl [dr::netlist::cdl $d]
            dr::io::write_atomic [file join $arg $cell.spice] $sp
            dr::io::write_atomic [file join $arg $cell.cdl] $cdl
        }
        default {error "unknown command '$cmd', allowed check|get|netlist"}
    }
}

if {[catch {main $argv} msg]} {
    puts stderr "error: $msg"
    exit 1
}
