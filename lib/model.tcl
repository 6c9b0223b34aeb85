#!/usr/bin/env tclsh
# model.tcl -- the model engine: the behavioural (Verilog-A) model of a
# variant through its kind's hooks (blocks/<kind>/model/model.tcl).
#   tclsh lib/model.tcl ref VARIANT          transistor runs of the cell at the
#                                            sampled points -> build/<v>/model/ref.txt
#   tclsh lib/model.tcl fit VARIANT          fit -> build/<v>/model/fit.spice
#   tclsh lib/model.tcl check VARIANT OUT    the card build/<v>/model/card.spice
#                                            (the committed view, or the fit) against
#                                            ref.txt -> OUT (lib/model_lib.tcl format)
#   tclsh lib/model.tcl planted VARIANT OUT  the same with the kind's planted fault
# The OSDI (build/<v>/model/model.osdi) is compiled by make (openvaf).
# Hooks: model_ref D BDIR, model_fit D BDIR, model_check D BDIR CARD OUT OVS ONLY;
# variables model_va (the .va file) and model_planted (overrides, only=...).

source [file join [file dirname [file normalize [info script]]] load.tcl]
foreach f {cond ngspice model_lib} {source [file join $::dr::io::ROOT lib $f.tcl]}

# split_args: {overrides only} of the words ARGS (only=p1,p2 selects points).
proc split_args {args} {
    set ovs {}; set only {}
    foreach a $args {
        if {[regexp {^only=(\S+)$} $a -> l]} {set only [split $l ,]} else {lappend ovs $a}
    }
    return [list $ovs $only]
}

proc main {argv} {
    lassign $argv cmd var out
    if {$cmd ni {ref fit check planted} || $var eq ""} {error "usage: model.tcl ref|fit|check|planted VARIANT ?OUT?"}
    set d [dr::variant::load [file join $::dr::io::ROOT variants $var.tcl]]
    set kind [dict get $d kind]
    dr::kind::source_part $kind model/model.tcl
    set bdir [file join $::dr::io::ROOT build $var]
    file mkdir [file join $bdir model]
    set t0 [clock seconds]
    switch -- $cmd {
        ref {dr::kind::call $kind model_ref $d $bdir}
        fit {dr::kind::call $kind model_fit $d $bdir}
        check - planted {
            if {$out eq ""} {error "model.tcl $cmd needs OUT"}
            set card [file join $bdir model card.spice]
            if {![file readable $card]} {error "no $card (make build/$var/model/card.spice)"}
            set words [expr {$cmd eq "planted" ? [dr::kind::var $kind model_planted] : {}}]
            lassign [split_args {*}$words] ovs only
            dr::kind::call $kind model_check $d $bdir $card $out $ovs $only
            puts [lindex [split [string trim [dr::io::slurp $out]] \n] end]
        }
    }
    puts "model: $cmd $var done in [expr {[clock seconds] - $t0}] s"
}

dr::io::main {main $argv}
