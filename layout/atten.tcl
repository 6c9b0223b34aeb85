# atten.tcl -- Magic drawing of the -9 dB T attenuator leaf (document 003).
#   R1 p1-t, R2 t-p2, R3 t-gnd, all sg13g2 rppd, bodies (guard rings) on gnd.
#
# Floorplan (um, signal runs left to right):
#
#      p1 ===[ R1 ]=== t ===[ R2 ]=== p2      R1, R2 rotated 90 deg: heads left/right
#                      |
#                   [ R3 ]                    R3 upright: head t on top, gnd below
#      gnd =============================      Metal1+Metal2 bus, tied to every ring
#
# Each resistor is ONE wide rppd body (W x L, L = kit minimum 0.5 um, W from
# dr::atten::rppd_geometry): the signal path is 0.5 um long plus two heads, so
# the pad's series inductance and shunt capacitance stay in the fF / pH range
# and the pad is flat far above 6 GHz.  One body per resistor matches the CDL
# (one R line each) without any parallel-merge setting in the kit LVS.
# Ports p1/p2 are W-wide Metal2 stubs continuing the resistor heads.
#
# Called with compiler/lib/*.tcl sourced and the target cell loaded:
#     dr::layout::atten_draw $d $cell

namespace eval dr::layout {
    # ---- every number the drawing uses; {value [um] source} ----------------
    variable atten_rules [dict create \
        m1_space   {0.18  "M1.b  Metal1 space (kit deck)"} \
        m2_space   {0.21  "M2.b  Metal2 space (kit deck)"} \
        m2_width   {0.20  "M2.a  Metal2 width (kit deck)"} \
        grid       {0.005 "kit manufacturing grid"} \
        term_in    {0.055 "rppd generator: body edge to head Metal2 strip"} \
        term_h     {0.37  "rppd generator: head Metal2 strip depth"} \
        term_inset {0.07  "rppd generator: head Metal2 inset from body side"} \
        ring_m1_in {0.38  "rppd generator: cell bbox edge to guard-ring Metal1"} \
        ring_m1_w  {0.16  "rppd generator: guard-ring Metal1 width"} \
        dev_gap    {1.0   "project: bbox-to-bbox gap R1-R2 and R1/R2-R3 (>= pSD/Activ spaces)"} \
        r3_margin  {0.50  "project: R3 bbox kept this far inside the R1..R2 span (strap clearance)"} \
        port_len   {2.0   "project: p1/p2 Metal2 stub beyond the cell edge"} \
        strap_w    {1.0   "project: Metal1 ring-to-bus strap width"} \
        bus_gap    {0.6   "project: R3 bbox to gnd bus (>= M1.b, M2.b)"} \
        bus_h      {2.0   "project: gnd bus height (Metal1 + Metal2 + Via1 array)"} \
        extb_enc   {0.18  "Rppd.d EXTBlock enclosure of GatPoly (kit deck)"} \
        bar        {0     "rppd generator bar=1 leaves Metal1 0.025 um round ContBar: CntB.h1 (0.05)"} \
    ]
}

# rule: value [um] of one entry of atten_rules.
proc dr::layout::rule {key} {
    variable atten_rules
    return [lindex [dict get $atten_rules $key] 0]
}

# snap: X [um] rounded to the manufacturing grid.
proc dr::layout::snap {x} {
    set g [rule grid]
    return [expr {round($x / $g) * $g}]
}

# paint_um: paints LAYERS into the box X1 Y1 X2 Y2 [um] of the edit cell.
proc dr::layout::paint_um {x1 y1 x2 y2 layers} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    foreach l $layers {paint $l}
}

# rppd_place: draws rppd instance NAME (W, L um) rotated ROT deg, with its
# bounding box's lower-left at X Y [um]; returns the bbox {llx lly urx ury}.
proc dr::layout::rppd_place {name w l rot x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l bar [rule bar]
    select cell $name
    if {$rot != 0} {rotate $rot}
    return [inst_move $name $x $y]
}

# inst_move: moves instance NAME so its bbox lower-left is at X Y [um];
# returns the new bbox {llx lly urx ury} [um].
proc dr::layout::inst_move {name x y} {
    select cell $name
    box values {*}[lmap c [select bbox] {string cat $c um}]
    move to [snap $x]um [snap $y]um
    select cell $name
    set bb [select bbox]
    select clear
    return $bb
}

# atten_draw: draws the T pad of variant dict D into the loaded cell CELL.
proc dr::layout::atten_draw {d cell} {
    set v  [dr::atten::values [dict get $d atten_db] [dict get $d z0]]
    set g1 [dr::atten::rppd_geometry [dict get $v r1]]
    set g3 [dr::atten::rppd_geometry [dict get $v r3]]
    set w1 [dict get $g1 w]; set l1 [dict get $g1 l]
    set w3 [dict get $g3 w]; set l3 [dict get $g3 l]
    set tin [rule term_in]; set th [rule term_h]; set tins [rule term_inset]
    set gap [rule dev_gap]; set m [rule r3_margin]

    # bbox sizes from the generator's margins (rotated R1/R2: L across, W up)
    set r1 [rppd_place R1 $w1 $l1 90 0 0]
    set bw1 [expr {[lindex $r1 2] - [lindex $r1 0]}]
    set bh1 [expr {[lindex $r1 3] - [lindex $r1 1]}]
    set r3 [rppd_place R3 $w3 $l3 0 0 0]
    set bw3 [expr {[lindex $r3 2] - [lindex $r3 0]}]
    set bh3 [expr {[lindex $r3 3] - [lindex $r3 1]}]

    # R1 and R2 side by side; R3 centred below; widen the R1-R2 gap if R3
    # would not fit inside their span with the ring straps outside it
    set gap [expr {max($gap, $bw3 + 2.0 * $m - 2.0 * $bw1)}]
    set gap [expr {ceil([snap $gap] / [rule grid] / 2.0) * 2.0 * [rule grid]}]
    set yb  [expr {$bh3 + [rule dev_gap]}]
    inst_move R1 0 $yb
    rppd_place R2 $w1 $l1 90 [expr {$bw1 + $gap}] $yb
    set xm  [expr {$bw1 + $gap / 2.0}]
    inst_move R3 [expr {$xm - $bw3 / 2.0}] 0
    set xr  [expr {2.0 * $bw1 + $gap}]

    # head strips: rotated device centre cx,cy; heads at cx -+ (L/2 + tin .. + th)
    set cy   [expr {$yb + $bh1 / 2.0}]
    set hy   [expr {$w1 / 2.0 - $tins}]
    set c1x  [expr {$bw1 / 2.0}]
    set c2x  [expr {$bw1 + $gap + $bw1 / 2.0}]
    set c3y  [expr {$bh3 / 2.0}]
    set h3x  [expr {$w3 / 2.0 - $tins}]

    # p1, p2: W-wide Metal2 from the outer heads to port_len beyond the cell
    set pl [rule port_len]
    paint_um [expr {-$pl}] [expr {$cy - $hy}] [expr {$c1x - $l1 / 2.0 - $tin}] [expr {$cy + $hy}] metal2
    paint_um [expr {$c2x + $l1 / 2.0 + $tin}] [expr {$cy - $hy}] [expr {$xr + $pl}] [expr {$cy + $hy}] metal2

    # t: Metal2 bridge R1 right head -> R2 left head, and down to R3's top head
    set tx1 [expr {$c1x + $l1 / 2.0 + $tin}]
    set tx2 [expr {$c2x - $l1 / 2.0 - $tin}]
    paint_um $tx1 [expr {$cy - $hy}] $tx2 [expr {$cy + $hy}] metal2
    set sx1 [expr {max($tx1, $xm - $h3x)}]
    set sx2 [expr {min($tx2, $xm + $h3x)}]
    paint_um $sx1 [expr {$c3y + $l3 / 2.0 + $tin}] $sx2 [expr {$cy - $hy + 0.01}] metal2

    # gnd bus below everything: Metal1 + Metal2 + Via1
    set by2 [expr {-[rule bus_gap]}]
    set by1 [expr {$by2 - [rule bus_h]}]
    paint_um [expr {-$pl}] $by1 [expr {$xr + $pl}] $by2 {metal1 metal2}
    paint_um [expr {-$pl + 0.5}] [expr {$by1 + 0.5}] [expr {$xr + $pl - 0.5}] [expr {$by2 - 0.5}] via1
    # R3 bottom head -> bus (Metal2), R3 ring -> bus (Metal1 under its centre)
    paint_um [expr {$xm - $h3x}] $by1 [expr {$xm + $h3x}] [expr {$c3y - $l3 / 2.0 - $tin}] metal2
    set rin [expr {[rule ring_m1_in] + [rule ring_m1_w] / 2.0}]
    paint_um [expr {$xm - 0.5}] $by1 [expr {$xm + 0.5}] $rin metal1
    # R1, R2 rings -> bus: Metal1 straps on the outer sides, into the ring Metal1
    set sw [rule strap_w]
    set ytop [expr {$yb + $bh1 / 2.0}]
    paint_um [expr {-$sw}] $by1 $rin $ytop metal1
    paint_um [expr {$xr - $rin}] $by1 [expr {$xr + $sw}] $ytop metal1


    # pins on Metal2
    foreach {name x y} [list p1 [expr {-$pl / 2.0}] $cy p2 [expr {$xr + $pl / 2.0}] $cy \
                             gnd [expr {-$pl + 0.25}] [expr {($by1 + $by2) / 2.0}]] {
        box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
        label $name c metal2
        port make
    }
    select clear
    return [list [expr {-$pl}] $by1 [expr {$xr + $pl}] [expr {$yb + $bh1}]]
}

# gds_add_extblock: adds EXTBlock (GDS 111/0) over every rppd of GDS file GDS
# (rewritten in place).  Magic 8.3.629's cifout rule for EXTBLOCK ("bloat-all
# pres,xres,nres (*poly)/a") writes nothing, and without EXTBlock the kit LVS
# finds no rppd (res_derivations.lvs: polyres_mk = PolyRes & EXTBlock).  The
# shape is the kit's own rule: the resistor's GatPoly (body + heads, which
# touches PolyRes 128/0) sized by Rppd.d = 0.18 um, in the cell that holds it.
# KLayout Python as the fallback the brief allows: Magic cannot write the layer.
proc dr::layout::gds_add_extblock {gds} {
    set enc [rule extb_enc]
    set py {
import sys, klayout.db as db
path, enc = sys.argv[1], float(sys.argv[2])
ly = db.Layout(); ly.read(path)
li = lambda l, d: ly.layer(l, d)
n = 0
for c in ly.each_cell():
    pres = db.Region(c.shapes(li(128, 0)))
    if pres.is_empty():
        continue
    poly = db.Region(c.shapes(li(5, 0))) + pres
    body = poly.merged().interacting(pres)
    ext = body.sized(int(round(enc / ly.dbu))).merged()
    c.shapes(li(111, 0)).insert(ext)
    n += ext.count()
ly.write(path)
print(n)
}
    if {![info exists ::env(PYTHON_EXE)]} {error "gds_add_extblock: PYTHON_EXE not set (Python with klayout)"}
    set n [exec $::env(PYTHON_EXE) -c $py $gds $enc]
    if {$n < 1} {error "gds_add_extblock: no rppd (PolyRes 128/0) found in $gds"}
    return $n
}
