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
# Hooks: model_ref D CELL NET DIR (-> dict point value), model_fit D CELL NET
# WORK REF (-> parameter dict), model_card D CELL P (-> card text),
# model_run D CELL CARD DIR PRE ONLY (-> dict point value), model_report D
# CELL OVS REF MODEL (-> report text); the kind's variables model_va (the .va
# file) and model_planted (overrides, only=...).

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

# ref: the kind's reference runs of the cell -> BDIR/model/ref.txt.
proc ref {d kind bdir} {
    set cell [dr::variant::cell $d]
    lassign [dr::msim::cell_netlist $bdir $cell] net view
    set r [dr::kind::call $kind model_ref $d $cell $net [file join $bdir model ref]]
    set txt "# cell runs at the sampled points ($view netlist [dr::io::rel $net])\n"
    dict for {k v} $r {append txt "$k $v\n"}
    dr::msim::write [file join $bdir model ref.txt] $txt
}

# fit: the kind's fit -> BDIR/model/params.tcl and fit.spice.
proc fit {d kind bdir} {
    set cell [dr::variant::cell $d]
    set dir [file join $bdir model]
    lassign [dr::msim::cell_netlist $bdir $cell] net view
    set work [file join $dir fit]
    dr::msim::prepare $work
    set p [dr::kind::call $kind model_fit $d $cell $net $work [file join $dir ref.txt]]
    dict set p _source $view
    set txt "# fitted by blocks/$kind/model/ from [dict get $d name] ($view netlist)\n"
    dict for {k v} $p {append txt [list $k $v] \n}
    dr::msim::write [file join $dir params.tcl] $txt
    dr::msim::write [file join $dir fit.spice] [dr::kind::call $kind model_card $d $cell $p]
}

# check: the card of BDIR/model/card.spice with overrides OVS (ONLY: a subset
# of the points) against ref.txt -> the report OUT.
proc check {d kind bdir out ovs only} {
    set cell [dr::variant::cell $d]
    set mdir [file join $bdir model]
    set card [file join $mdir card.spice]
    if {![file readable $card]} {error "no $card (make build/[dict get $d name]/model/card.spice)"}
    set tr [dr::msim::read_dict [file join $mdir ref.txt]]
    set wdir [file join $mdir run_[file rootname [file tail $out]]]
    file mkdir $wdir
    dr::msim::write [file join $wdir card.spice] [dr::msim::override [dr::io::slurp $card] $ovs]
    set pre "pre_osdi [file join $mdir model.osdi]\n"
    set mr [dr::kind::call $kind model_run $d $cell [file join $wdir card.spice] $wdir $pre $only]
    dr::msim::write $out [dr::kind::call $kind model_report $d $cell $ovs $tr $mr]
}

# not_built: the files of a variant whose mode has no model yet
# (dr::kind::model_missing gives WHY): ref.txt and fit.spice say so, and the report
# OUT has no point and the worst line `worst none 99` that the spec row
# fails on (the unmet list shows it until the model exists).
proc not_built {bdir cmd out why} {
    set txt "# not built: $why\n"
    switch -- $cmd {
        ref {dr::msim::write [file join $bdir model ref.txt] $txt}
        fit {dr::msim::write [file join $bdir model fit.spice] "* not built: $why\n"}
        default {dr::msim::write $out "${txt}worst none 99\n"}
    }
    puts "model: $cmd: not built ($why)"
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
    if {[set why [dr::kind::model_missing $d]] ne ""} {
        not_built $bdir $cmd $out $why
        return
    }
    switch -- $cmd {
        ref {ref $d $kind $bdir}
        fit {fit $d $kind $bdir}
        check - planted {
            if {$out eq ""} {error "model.tcl $cmd needs OUT"}
            set words [expr {$cmd eq "planted" ? [dr::kind::var $kind model_planted] : {}}]
            lassign [split_args {*}$words] ovs only
            check $d $kind $bdir $out $ovs $only
            puts [lindex [split [string trim [dr::io::slurp $out]] \n] end]
        }
    }
    puts "model: $cmd $var done in [expr {[clock seconds] - $t0}] s"
}

dr::io::main {main $argv}
