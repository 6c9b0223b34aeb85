# io.tcl -- file input/output shared by every engine and kind.

namespace eval dr::io {}

# write_atomic: writes TEXT to PATH through a temporary file in the same
# folder, so a failure never leaves a half-written view.
proc dr::io::write_atomic {path text} {
    file mkdir [file dirname $path]
    set tmp "$path.tmp[pid]"
    set fh [open $tmp w]
    puts -nonewline $fh $text
    close $fh
    file rename -force $tmp $path
}

# slurp: the whole text of PATH; errors name the file.
proc dr::io::slurp {path} {
    if {![file readable $path]} {error "cannot read $path"}
    set fh [open $path]
    set t [read $fh]
    close $fh
    return $t
}

# ROOT: the repository root (the folder that holds lib/)
set ::dr::io::ROOT [file dirname [file dirname [file normalize [info script]]]]

# rel: PATH relative to the repository root (for messages and pages).
proc dr::io::rel {path} {
    return [string map [list "$::dr::io::ROOT/" ""] [file normalize $path]]
}

# main: runs BODY (a script) at the top level of a command-line tool; any
# error becomes one line "error: ..." on stderr and exit status 1.
proc dr::io::main {body} {
    if {[catch {uplevel #0 $body} msg]} {
        puts stderr "error: $msg"
        exit 1
    }
}
