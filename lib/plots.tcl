# plots.tcl -- the plots of a datasheet: the kind's hook `plots D DIR`
# returns {name spec ...} (JSON specs of lib/plot.py, built with lib/json.tcl);
# the engine adds the model-against-extracted plot of every kind, writes
# build/<v>/plots/<v>_<name>.json and draws <v>_<name>.png with the project's venv
# (build/venv, mk/venv.mk).  Returns the list {name title} drawn.

namespace eval dr::plots {
    namespace path ::dr::json
}

# venv_python: the venv's python, or a one-line error naming the target.
proc dr::plots::venv_python {} {
    set py [file join $::dr::io::ROOT build venv bin python]
    if {![file executable $py]} {error "no build/venv (make venv installs matplotlib)"}
    return $py
}

# model_plot: the model's output change against the extracted cell's at
# every sampled point of build/<v>/model/accuracy.txt (log-log, with the
# line model = cell), "" when not built.
proc dr::plots::model_plot {d} {
    set p [file join $::dr::io::ROOT build [dict get $d name] model accuracy.txt]
    if {![file readable $p]} {return ""}
    set ref {}; set mod {}
    foreach l [split [dr::io::slurp $p] \n] {
        if {[string match #* $l] || [llength $l] != 9} continue
        lassign $l n t f a vr vm dref dmod
        if {$dref <= 0 || $dmod <= 0} continue
        lappend ref $dref; lappend mod $dmod
    }
    if {[llength $ref] < 2} {return ""}
    set lo [tcl::mathfunc::min {*}$ref]; set hi [tcl::mathfunc::max {*}$ref]
    # log axes for data over a decade or more, else linear with a margin
    set log [expr {$hi > 3 * $lo}]
    set ends [expr {$log ? [list [expr {$lo / 1.5}] [expr {$hi * 1.5}]] : [list [expr {$lo - 0.1 * ($hi - $lo) - 1e-3 * $hi}] [expr {$hi + 0.1 * ($hi - $lo) + 1e-3 * $hi}]]}]
    return [obj title [str "[dict get $d name]: Verilog-A model against the extracted cell"] \
        x [axis "extracted cell, output change" "V" $log] y [axis "model, output change" "V" $log] kind [str line] \
        series [arr [list [obj name [str "sampled points"] style [str "o"] x [nums $ref] y [nums $mod]] \
                          [obj name [str "model = cell"] style [str "-"] x [nums $ends] y [nums $ends]]]] \
        note [str "limit: within 0.5 dB of the extracted cell at every point (build/[dict get $d name]/model/accuracy.txt)"]]
}

# draw_all: draws every plot of variant D into build/<v>/plots/: the kind's
# from its bench results in DIR (when MEASURED), and the model's; returns
# {name title ...}.
proc dr::plots::draw_all {d dir measured} {
    set out [file join $::dr::io::ROOT build [dict get $d name] plots]
    file delete -force $out
    file mkdir $out
    set specs {}
    if {$measured && [dr::kind::has [dict get $d kind] plots]} {set specs [dr::kind::call [dict get $d kind] plots $d $dir]}
    set m [model_plot $d]
    if {$m ne ""} {lappend specs model $m}
    set drawn {}
    foreach {name spec} $specs {
        set name [dict get $d name]_$name
        set js [file join $out $name.json]
        dr::io::write_atomic $js $spec
        exec [venv_python] [file join $::dr::io::ROOT lib plot.py] $js [file join $out $name.png]
        regexp {"title":"([^"]*)"} $spec -> title
        lappend drawn $name $title
    }
    return $drawn
}
