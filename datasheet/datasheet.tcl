#!/usr/bin/env tclsh
# datasheet.tcl -- renders the datasheet of one variant from data only:
#   tclsh datasheet/datasheet.tcl VARIANT ?OUT.md? ?auto|short|full?
# OUT defaults to docs/datasheet/VARIANT.md.  Form: auto = the full-form
# extracted benches (build/<v>/pex/full/*.dat) when current (full.stamp
# newer than build/<v>/pex.stamp), else the short
# form (build/<v>/pex/*.dat); the page says which.
# Reads: variants/<v>.tcl (through compiler/daisy.tcl), dr::netlist::pins,
# build/<v>/dr_<v>.lef (pin directions, when built), spec/spec.tcl (limits,
# brief's figures, revision reasons, scope), the .dat files of the extracted
# netlist, build/<v>/area.txt, docs/results/*.png (links), the tool versions
# (queried now) and $PDK_ROOT/ihp-sg13g2.  No figure on the page is typed here.
# The page carries no date, so an unchanged input regenerates the same page.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root spec spec.tcl]

lassign $argv VAR OUT FORM
if {$VAR eq ""} {puts stderr "usage: datasheet.tcl VARIANT ?OUT.md? ?auto|short|full?"; exit 2}
if {$FORM eq ""} {set FORM auto}
if {$FORM ni {auto short full}} {
    puts stderr "error: form '$FORM' not allowed; allowed: auto short full"; exit 2
}
set VFILE [file join $root variants $VAR.tcl]
if {![file exists $VFILE]} {puts stderr "error: variant '$VAR' has no variants/$VAR.tcl"; exit 2}
if {$OUT eq ""} {set OUT [file join $root docs datasheet $VAR.md]}

# ---- small helpers ------------------------------------------------------------
proc slurp {p} {set fh [open $p]; set t [read $fh]; close $fh; return $t}
proc fail {msg} {puts stderr "error: $msg"; exit 1}
# get: KEY of the variant through the compiler (its validation included)
proc get {key} {
    global root VFILE
    return [exec tclsh [file join $root compiler daisy.tcl] get $VFILE $key]
}
# f: number with 4 significant digits; other text unchanged
proc f {x {fmt %.4g}} {
    if {[string is double -strict $x]} {return [format $fmt $x]}
    return $x
}
# row: one markdown table row from a list of cells
proc row {cells} {return "| [join [lmap c $cells {string map {| /} $c}] { | }] |\n"}

# ---- bench data ------------------------------------------------------------------
set SHORT [file join $root build $VAR pex]
# full_current: 1 when the full form finished (full.stamp) after the extraction
proc full_current {} {
    global root VAR
    set fs [file join $root build $VAR pex full.stamp]
    set ps [file join $root build $VAR pex.stamp]
    if {![file exists $fs]} {return 0}
    return [expr {![file exists $ps] || [file mtime $fs] >= [file mtime $ps]}]
}
set FULL  [file join $SHORT full]
switch $FORM {
    auto  {set DIR [expr {[full_current] ? $FULL : $SHORT}]}
    short {set DIR $SHORT}
    full  {set DIR $FULL}
}
set FORMNAME [expr {$DIR eq $FULL ? "full" : "short"}]
if {![file exists [file join $DIR amplitude.dat]]} {
    fail "no [file tail $DIR]/amplitude.dat for $VAR ($FORMNAME form; run make VARIANT=$VAR bench-pex)"
}
proc dat {bench} {
    global DIR
    set p [file join $DIR $bench.dat]
    if {![file readable $p]} {fail "no $p (run the benches)"}
    return [slurp $p]
}
set TYPC tt_typ_typ_v1.0_t27

# checker: an interpreter holding benches/spec_check.tcl run on DIR, so the
# worst value, margin and status are the spec check's own
proc checker {} {
    global root VAR DIR
    set i [interp create]
    $i eval {rename exit _exit; proc exit {args} {return -code error dr_exit}}
    set lines {}
    $i alias dr_capture apply {{var line} {upvar #0 $var l; lappend l $line}} ::CHECKLINES
    $i eval {rename puts _puts
             proc puts {args} {
                 if {[llength $args] == 1} {dr_capture [lindex $args 0]} else {_puts {*}$args}
             }}
    $i eval [list set argv [list $VAR pex $DIR]]
    $i eval [list set argv0 [file join $root benches spec_check.tcl]]
    catch {$i eval [list source [file join $root benches spec_check.tcl]]}
    return $i
}
set CHECKLINES {}
set CHK [checker]
# status: PASS/FAIL/REPORT text of row ID in the spec check's table
proc status {id} {
    foreach l $::CHECKLINES {
        if {[lindex [split $l] 0] eq $id && [regexp {\s((?:PASS|FAIL|REPORT)(?:\s.*)?)$} $l -> s]} {return [string trim $s]}
    }
    return "FAIL (no spec-check line)"
}

# figure source of each spec row: bench, figure key, scale to the row's unit
set SRC {
    cin           {loading   cin      1e15}
    loading       {loading   loading  1.0}
    vout50        {amplitude vout50   1e3}
    mono          {amplitude mono     {}}
    flat          {flatness  flat     1.0}
    gain_err      {gain      gain_err 1.0}
    gain_err_temp {gain      gain_err 1.0}
    settle        {settling  settle   1e6}
    area          {area      {}       {}}
}
# spread: {typical min max ncorners} of row ID over the corners of its bench
proc spread {id} {
    global SRC TYPC
    if {![dict exists $SRC $id]} {return {- - - 0}}
    lassign [dict get $SRC $id] bench fig scale
    if {$bench eq "area" || $scale eq ""} {return {- - - 0}}
    set d [dat $bench]
    set typ -; set lo ""; set hi ""; set n 0
    dict for {c v} [dict get $d $fig] {
        if {![string is double -strict $v]} continue
        set v [expr {$v * $scale}]
        if {$id eq "gain_err" && [dict get $d corners $c temp] != 27} continue
        if {$id eq "gain_err_temp" && [dict get $d corners $c temp] == 27} continue
        incr n
        if {$c eq $TYPC} {set typ $v}
        if {$lo eq "" || $v < $lo} {set lo $v}
        if {$hi eq "" || $v > $hi} {set hi $v}
    }
    if {$n == 0} {return {- - - 0}}
    return [list $typ $lo $hi $n]
}

# ---- page sections ----------------------------------------------------------------
proc sec_head {} {
    global VAR FORMNAME DIR root
    set cell [get cell]
    set t "# Datasheet: $cell\n\n"
    append t "Generated by `make VARIANT=$VAR datasheet` (datasheet/datasheet.tcl) from variants/$VAR.tcl,\n"
    append t "spec/spec.tcl and the extracted-netlist benches; edit the data, never this page.\n\n"
    append t [row {Key Value}] [row {--- ---}]
    foreach k {stages w l nf c1_w c1_l c2_w c2_l body vbody pair attenuator} {
        if {[catch {get $k} v]} continue
        append t [row [list $k $v]]
    }
    set rel [string map [list "$root/" ""] $DIR]
    append t "\nMeasured values: **$FORMNAME form** of the benches on the extracted netlist ($rel/*.dat)"
    append t [expr {$FORMNAME eq "short" ? "; no current full form (`make characterize`, build/$VAR/pex/full.stamp newer than the extraction).\n\n" : ".\n\n"}]
    return $t
}

proc sec_pins {} {
    global VAR root
    set lef [file join $root build $VAR dr_$VAR.lef]
    set dir {}
    if {[file readable $lef]} {
        set pin ""
        foreach l [split [slurp $lef] \n] {
            if {[regexp {^\s*PIN\s+(\S+)} $l -> pin]} continue
            if {$pin ne "" && [regexp {^\s*DIRECTION\s+(\S+)} $l -> x]} {dict set dir $pin d $x}
            if {$pin ne "" && [regexp {^\s*USE\s+(\S+)} $l -> x]} {dict set dir $pin u $x}
            if {[regexp {^\s*END\s+(\S+)} $l -> e] && $e eq $pin} {set pin ""}
        }
        set src "direction and use from build/$VAR/dr_$VAR.lef"
    } else {
        set src "build/$VAR/dr_$VAR.lef not built: direction unknown"
    }
    set t "## Pins\n\nOrder of dr::netlist::pins; $src.\n\n"
    append t [row {# Pin Direction Use}] [row {--- --- --- ---}]
    set i 0
    foreach p [get pins] {
        incr i
        set d [expr {[dict exists $dir $p d] ? [string tolower [dict get $dir $p d]] : "-"}]
        set u [expr {[dict exists $dir $p u] ? [string tolower [dict get $dir $p u]] : "-"}]
        append t [row [list $i $p $d $u]]
    }
    return "$t\n"
}

proc sec_spec {} {
    global CHK TYPC
    set rows $::dr::spec::rows
    set t "## Specification (extracted netlist)\n\n"
    append t "Typical = mos_tt, cap_typ, res_typ, nominal body bias, 27 C. Min/max over the corners of the row's\n"
    append t "bench (gain error: 27 C corners; over temperature: the others). Worst, margin and status are the\n"
    append t "spec check's (benches/spec_check.tcl), judged against the project limit at each corner.\n\n"
    append t [row {Row Figure {Brief's figure} {Project limit} Typical Min Max {Worst (corner)} Margin Status}]
    append t [row {--- --- --- --- --- --- --- --- --- ---}]
    set notes ""
    foreach id [dict keys $rows] {
        set r [dict get $rows $id]
        set u [dict get $r unit]
        set op [dict get {max "<= " min ">= " monotonic "" report ""} [dict get $r kind]]
        set lim [string trim "$op[dict get $r limit] $u"]
        if {[dict exists $r limit_corners]} {append lim " typical; $op[dict get $r limit_corners] $u corners"}
        if {[dict get $r kind] eq "report"} {set lim "reported against $lim"}
        lassign [spread $id] typ lo hi n
        if {[catch {$CHK eval [list measure $id]} m]} {
            set worst "- ($m)"; set mg -
        } else {
            lassign $m v c note ctyp
            if {$ctyp eq ""} {set ctyp 1}
            set worst "[string trim "[f $v] $u"] @$c"
            set mg [expr {[string is double -strict $v] ? [dr::spec::margin $id $v $ctyp] : ""}]
            if {$mg eq ""} {set mg -} else {set mg "[f $mg] $u"}
            if {$id eq "area"} {set typ $v; set lo $v; set hi $v}
        }
        if {$id eq "mono"} {
            set d [dat amplitude]
            set ok 0; set nn 0
            dict for {c x} [dict get $d mono] {incr nn; incr ok $x}
            set typ [expr {[dict get $d mono $TYPC] ? "monotonic" : "not monotonic"}]
            set lo "$ok of $nn corners monotonic"; set hi -
        }
        set vals [lmap x [list $typ $lo $hi] {
            expr {[string is double -strict $x] ? [string trim "[f $x] $u"] : $x}}]
        append t [row [list $id [dict get $r figure] [dict get $r brief] $lim {*}$vals $worst $mg [status $id]]]
        set why [dict get $r reason]
        set sc {}
        if {[dict exists $r temps]} {lappend sc "pass/fail at [join [dict get $r temps] {, }] C"}
        if {[dict exists $r modes]} {lappend sc "pass/fail in body mode [join [dict get $r modes] {, }]"}
        if {$why ne "" || [llength $sc]} {
            append notes "- **$id**: [expr {$why eq "" ? "not revised." : $why}]"
            if {[llength $sc]} {append notes " Scope: [join $sc {; }]."}
            append notes "\n"
        }
    }
    append t "\nA flatness or gain error of 99 dB or more is the benches' mark for no detector output or no\n"
    append t "extractable gain at that corner (benches/bench_lib.tcl), not a measurement. Settling marked\n"
    append t "\"not settled within the run\" is the run length, a lower bound.\n"
    append t "\n### Revision reasons and scope\n\n$notes\n"
    dict for {k why} $::dr::spec::scope_reasons {append t "- **$k**: $why\n"}
    return "$t\n"
}

proc sec_mc {} {
    set d [dat mc]
    set t "## Monte Carlo (mismatch)\n\n"
    append t "Kit mismatch sections, seed [dict get $::dr::spec::cond mc_seed]; offsets are tap-to-tap at the reference amplitude.\n\n"
    append t [row {Corner Samples {Mean change [mV]} {Sigma of change [mV]} {Sigma of pedestal [mV]}}]
    append t [row {--- --- --- --- ---}]
    dict for {c s} [dict get $d sigma_v] {
        set ns [llength [dict get $d change_v $c]]
        append t [row [list $c $ns [f [expr {[dict get $d mean_change_v $c] * 1e3}]] \
            [f [expr {$s * 1e3}]] [f [expr {[dict get $d ped_sigma_v $c] * 1e3}]]]]
    }
    return "$t\n"
}

proc sec_area {} {
    global root VAR
    set p [file join $root build $VAR area.txt]
    if {![file readable $p]} {fail "no build/$VAR/area.txt (make VARIANT=$VAR area)"}
    lassign [slurp $p] a w h
    set t "## Area\n\nBounding box of dr_$VAR in build/$VAR/dr_$VAR.gds (build/$VAR/area.txt).\n\n"
    append t [row {{Area [um^2]} {Width [um]} {Height [um]} {Limit [um^2]}}] [row {--- --- --- ---}]
    append t [row [list [f $a] [f $w] [f $h] [dr::spec::limit area]]]
    return "$t\n"
}

proc sec_ped {} {
    set d [dat amplitude]
    set t "## Pedestal vs temperature\n\nZero-RF output of `out` (amplitude bench) per corner; the detector output is the change against it.\n\n"
    append t [row {{Temp [C]} MOS MIM {Body bias x} {Pedestal [mV]}}] [row {--- --- --- --- ---}]
    set l {}
    dict for {c p} [dict get $d ped] {lappend l [list [dict get $d corners $c temp] $c $p]}
    foreach e [lsort -real -index 0 [lsort -index 1 $l]] {
        lassign $e tc c p
        set cd [dict get $d corners $c]
        append t [row [list $tc [dict get $cd mos] [dict get $cd cap] [dict get $cd vrel] [f [expr {$p * 1e3}]]]]
    }
    return "$t\n"
}

proc sec_power {} {
    global TYPC
    set d [dat amplitude]
    set r0 [dict get $::dr::spec::cond source_ohm]
    set t "## Reading the DC voltmeter\n\nOutput change at typical against input amplitude, with the power that amplitude\n"
    append t "carries into $r0 ohm: P = A^2 / (2 * $r0). Interpolate between rows; subtract the zero-RF reading first.\n\n"
    append t [row {{Amplitude [V pk]} {Input power [dBm]} {Output change [mV]}}] [row {--- --- ---}]
    foreach pt [lsort -real -index 0 [dict get $d curve $TYPC]] {
        lassign $pt a v
        set p [expr {10.0 * log10($a * $a / (2.0 * $r0) / 1e-3)}]
        append t [row [list [f $a] [f $p %.2f] [f [expr {$v * 1e3}]]]]
    }
    return "$t\n"
}

proc sec_plots {} {
    global root VAR
    set t "## Plots\n\n"
    set n 0
    foreach view {pex sch} {
        foreach k {amplitude settling} {
            set png ${VAR}_${view}_$k.png
            if {[file exists [file join $root docs results $png]]} {
                append t "- \[$view $k\](../results/$png)\n"; incr n
            }
        }
    }
    if {!$n} {append t "No plots in docs/results/ (run `make results`).\n"}
    return "$t\n"
}

# sec_model: the Verilog-A model's accuracy against the extracted transistor
# runs (build/<v>/model/accuracy.txt of model/accuracy.tcl), worst point named.
proc sec_model {} {
    global root VAR
    set p [file join $root build $VAR model accuracy.txt]
    set t "## Behavioural model\n\n"
    if {![file exists $p]} {return "$t Not built (make model VARIANT=$VAR).\n\n"}
    append t "Verilog-A `model/daisy_tap.va` (OpenVAF), fitted per variant by `model/fit.tcl` "
    append t "(`make model`); modelcard and subcircuit `dr_${VAR}_model` with the cell's pins in "
    append t "`views/$VAR/dr_${VAR}_model.spice`. Output change against zero RF, "
    append t "model vs extracted transistor netlist (limit 0.5 dB, brief):\n\n"
    append t [row {Point {T [C]} {f [GHz]} {A [V pk]} {Transistor [mV]} {Model [mV]} {Error [dB]}}]
    append t [row {--- --- --- --- --- --- ---}]
    set worst ""
    foreach l [split [slurp $p] \n] {
        if {[string match "worst *" $l]} {set worst $l; continue}
        if {[string match #* $l] || [llength $l] != 9} continue
        lassign $l n tc fr a - - dt dm e
        append t [row [list $n $tc [f [expr {$fr / 1e9}]] $a [f [expr {$dt * 1e3}]] [f [expr {$dm * 1e3}]] $e]]
    }
    if {$worst eq ""} {fail "$p has no worst line"}
    lassign $worst - wn wdb
    set m [expr {[string is double -strict $wdb] ? "margin [f [expr {0.5 - $wdb}] %.2f] dB" : "no dB value (an output change is not positive)"}]
    append t "\nWorst point $wn: $wdb dB; $m.\n"
    set card [file join $root views $VAR dr_${VAR}_model.spice]
    if {[file exists $card] && [regexp {\* calibration targets: ([^(]+) \(worst} [slurp $card] -> tg]} {
        append t "The fit was trimmed on [join [string trim $tg] {, }]; every other point is held out.\n"
    }
    return "$t\n"
}

# version: first line of a tool's output matching RE, or "not found"
proc version {re args} {
    catch {exec {*}$args </dev/null 2>@1} out
    foreach l [split $out \n] {if {[regexp $re $l m]} {return $m}}
    return "not found"
}
proc sec_tools {} {
    global env
    set t "## Made with\n\n"
    append t [row {Tool Version}] [row {--- ---}]
    append t [row [list ngspice [version {ngspice-\S+} ngspice -v]]]
    append t [row [list magic [version {^\d+\.\d+\.\d+} magic --version]]]
    append t [row [list klayout [version {KLayout \S+} klayout -v]]]
    append t [row [list netgen [version {Netgen \S+} netgen -batch quit]]]
    append t [row [list openvaf [version {OpenVAF.*} openvaf --version]]]
    append t [row [list xschem [version {XSCHEM \S+} xschem -v]]]
    append t [row [list tclsh [info patchlevel]]]
    set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
    set pv ""
    foreach f {VERSION version.txt .version SOURCES.txt} {
        if {[file readable [file join $kit $f]]} {set pv "[string trim [slurp [file join $kit $f]]] ($f)"; break}
    }
    if {$pv eq "" && [file readable [file join $kit CHANGELOG.md]]} {
        foreach l [split [slurp [file join $kit CHANGELOG.md]] \n] {
            if {[regexp {^## (.*)} $l -> h]} {set pv "no version or commit file; top CHANGELOG.md entry: $h"; break}
        }
    }
    if {$pv eq ""} {set pv "no version file found"}
    append t [row [list "PDK ihp-sg13g2" $pv]]
    return $t
}

# ---- page -------------------------------------------------------------------------
set page "[sec_head][sec_pins][sec_spec][sec_mc][sec_area][sec_ped][sec_power][sec_model][sec_plots][sec_tools]"
file mkdir [file dirname $OUT]
set fh [open $OUT.tmp w]; puts -nonewline $fh $page; close $fh
file rename -force $OUT.tmp $OUT
puts "wrote [string map [list "$root/" ""] $OUT] ($FORMNAME form)"
