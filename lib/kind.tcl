# kind.tcl -- loads a block kind (blocks/<kind>/kind.tcl) and calls its hooks.
# Every hook is a proc dr::<kind>::<hook>; the engines call only through
# dr::kind::call, so no engine names a kind.

namespace eval dr::kind {
    variable loaded {}
    variable parts {}    ;# the part files sourced so far
    variable uses        ;# kind -> the kinds its kind.tcl loads (with itself)
    variable stack {}    ;# the kinds being loaded
}

# dir: the folder of KIND.
proc dr::kind::dir {kind} {
    return [file join $::dr::io::ROOT blocks $kind]
}

# load: sources blocks/KIND/kind.tcl once; an unknown kind lists the known ones.
proc dr::kind::load {kind} {
    variable loaded
    if {$kind in $loaded} {
        # loaded before by another kind: the kinds loading now still build on it
        variable uses; variable stack
        foreach k $stack {
            foreach u $uses($kind) {if {$u ni $uses($k)} {lappend uses($k) $u}}
        }
        return
    }
    set known [dict keys $::dr::registry::kinds]
    if {$kind ni $known} {error "kind '$kind' unknown, allowed [join $known |]"}
    set f [file join [dir $kind] kind.tcl]
    if {![file readable $f]} {error "kind '$kind' is registered but $f is missing"}
    variable uses; variable stack
    lappend loaded $kind
    foreach k [concat $stack $kind] {lappend uses($k) $kind}
    lappend stack $kind
    namespace eval ::dr::$kind {}
    set rc [catch {uplevel #0 [list source $f]} msg opts]
    set stack [lrange $stack 0 end-1]
    return -options $opts $msg
}

# uses: KIND and every kind it builds on.
proc dr::kind::uses {kind} {
    load $kind
    return $::dr::kind::uses($kind)
}

# source_part: sources blocks/KIND/FILE once (a part that only some tools
# need, such as the Magic layout or the benches).
proc dr::kind::source_part {kind file} {
    variable parts
    load $kind
    set f [file join [dir $kind] $file]
    if {$f in $parts} return
    if {![file readable $f]} {error "kind '$kind' has no $file"}
    lappend parts $f
    uplevel #0 [list source $f]
}

# has: 1 when KIND defines hook HOOK.
proc dr::kind::has {kind hook} {
    load $kind
    return [llength [info procs ::dr::${kind}::$hook]]
}

# call: runs hook HOOK of KIND with ARGS; a missing hook is a one-line error.
proc dr::kind::call {kind hook args} {
    if {![has $kind $hook]} {error "kind '$kind' has no hook '$hook' (blocks/$kind/)"}
    return [uplevel 1 [list ::dr::${kind}::$hook {*}$args]]
}

# var: the value of variable NAME declared by KIND (its key table, pins ...).
proc dr::kind::var {kind name} {
    load $kind
    if {![info exists ::dr::${kind}::$name]} {error "kind '$kind' declares no '$name'"}
    return [set ::dr::${kind}::$name]
}

# model_missing: why variant D has no behavioural model yet (its kind's hook
# model_none), "" when it has one or its kind declares no such hook.
proc dr::kind::model_missing {d} {
    set kind [dict get $d kind]
    if {![has $kind model_none]} {return ""}
    return [call $kind model_none $d]
}

# spec_faults: the planted spec faults {name {edits} benches row ...} of
# variant D: its kind's hook spec_faults D where the faults depend on the
# variant (a replica has one of its own), else the kind's variable.
proc dr::kind::spec_faults {d} {
    set kind [dict get $d kind]
    if {[has $kind spec_faults]} {return [call $kind spec_faults $d]}
    return [var $kind spec_faults]
}
