# layout.tcl -- matched pair: two identical taps side by side in the same
# orientation (blocks/tap/layout/row.tcl: no mirror, so gradients along x
# shift both taps alike in y), shared gnd (Metal5 bus bridge), each tap's
# own body pin.  With replica 1 each tap has its RF-grounded twin beside it,
# in the order a, a's replica, b, b's replica (dr::pair::chains).  No dummy stages: each tap's diodes already sit inside their own
# full guard ring / isolated well, and the caps are the matched elements
# with identical neighbours on Metal5/TopMetal1 except at the outer edges of
# the row.

dr::kind::source_part tap layout/layout.tcl

# draw: the hook lib/layout_build.tcl calls: the pair of D into CELL.
proc dr::pair::draw {d cell pins} {
    dr::tap::row_draw $d $cell [chains $d] $pins
}
