# io.tcl -- file output shared by the compiler and the view generators.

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
