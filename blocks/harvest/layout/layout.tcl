# layout.tcl -- the harvester's Magic drawing.  The stage leaf and its rule
# values are the tap's (blocks/tap/layout/); the harvester's tiler
# (tiler.tcl) mirrors every second stage so that the hold capacitors of a
# stage pair share one Metal5 plate on gnd.  share no: the tap's tiler.

dr::kind::source_part tap layout/layout.tcl
source [file join [dr::kind::dir harvest] layout tiler.tcl]

# draw: the hook lib/layout_build.tcl calls.
proc dr::harvest::draw {d cell pins} {
    if {[dict get $d share] eq "no"} {
        dr::tap::tap_cell $d [dict get $d name] $cell $pins
        return
    }
    dr::harvest::shared_cell $d [dict get $d name] $cell $pins
}
