# layout.tcl -- Magic drawing helpers and the one table of layout rule
# values that every kind's drawing reads (run inside Magic).
#
# Rule entry: {id ID}                 a kit DRC rule, read by ID from the tech
#                                     JSON (dr::kit::drc), never retyped;
#             {value V why "..."}     a project choice or a kit generator's own
#                                     geometry, with its reason.
# Shared entries are below; a kind adds its own with dr::layout::rules_add,
# and a key may be defined once only.  Values in um.

namespace eval dr::layout {
    variable R [dict create]
    variable geo [dict create]   ;# geometry notes written to build/<v>/geo.tcl
}

# rules_add: adds the entries of ENTRIES (key -> entry); a key defined twice
# is an error, so every value lives in one place.
proc dr::layout::rules_add {entries} {
    variable R
    dict for {k e} $entries {
        if {[dict exists $R $k]} {error "layout rule '$k' defined twice"}
        if {![dict exists $e id] && !([dict exists $e value] && [dict exists $e why])} {
            error "layout rule '$k' needs {id ID} or {value V why TEXT}"
        }
        dict set R $k $e
    }
}

# rule: the value [um] of rule key K.
proc dr::layout::rule {k} {
    variable R
    if {![dict exists $R $k]} {error "layout rule '$k' not defined (lib/layout.tcl or the kind's layout)"}
    set e [dict get $R $k]
    if {[dict exists $e id]} {return [dr::kit::drc [dict get $e id]]}
    return [dict get $e value]
}

dr::layout::rules_add {
    grid        {id grid}
    m1_w        {id M1_a}
    m1_wide_s   {id M1_e}
    mn_s        {id Mn_b}
    mn_wide_s   {id Mn_e}
    mn_huge_s   {id Mn_f}
    mn_huge_w   {id Mn_f_w}
    via_m_ext   {id Vn_c1}
    cnt_act_enc {id Cnt_c}
    act_s       {id Act_b}
    tm1_w       {id TM1_a}
    tm1_s       {id TM1_b}
    mim_m5_enc  {id Mim_c}
    nbl_enc_iso {id nmosi_b}
    rppd_extb   {id Rppd_d}
}
# mn_wide_s  Mn.e: space of Metal2-5 wider than 0.39 um with run length > 1 um
# mn_huge_s  Mn.f: space of Metal2-5 wider than Mn.f_w (10 um), run > 10 um
# via_m_ext  Vn.c1: metal endcap beyond a via (Magic asks Vn.c1 - Vn.c)
# rppd_extb  Rppd.d: EXTBlock enclosure of the rppd GatPoly

# snap: V [um] on the manufacturing grid.
proc dr::layout::snap {v} {
    set g [rule grid]
    return [format %.3f [expr {round($v / $g) * $g}]]
}

# set_box: Magic's box at X1 Y1 X2 Y2 [um].
proc dr::layout::set_box {x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

# rect: paints LAYER over X1 Y1 X2 Y2 [um].
proc dr::layout::rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# stack: via stack over X1 Y1 X2 Y2 [um] from metal FROM up to metal TO
# (1..6; metal6 is TopMetal1).  Magic turns each contact area into a cut array.
proc dr::layout::stack {x1 y1 x2 y2 from to} {
    set e [rule via_m_ext]
    for {set i $from} {$i <= $to} {incr i} {
        rect metal$i [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]
    }
    for {set i $from} {$i < $to} {incr i} {
        rect via$i $x1 $y1 $x2 $y2
    }
}

# pin: label NAME on LAYER over X1 Y1 X2 Y2 [um], made port IDX.
proc dr::layout::pin {name layer idx x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
}

# gen: generates kit device KIND (sg13g2::KIND) with PARAMS at X Y [um] in
# the edit cell and renames its cell def to NEWNAME; returns NEWNAME.
proc dr::layout::gen {kind newname x y params} {
    set before [cellname list allcells]
    set_box $x $y $x $y
    magic::gencell sg13g2::$kind $newname {*}$params
    set new {}
    foreach c [cellname list allcells] {
        if {$c ni $before && $c ne $newname} {lappend new $c}
    }
    if {[llength $new] != 1} {error "layout: gencell $kind made cells '$new', expected one"}
    cellname rename [lindex $new 0] $newname
    return $newname
}

# place: instance of cell NAME with lower-left at X Y [um], instance id ID
# if given; returns its bbox.
proc dr::layout::place {name x y {id ""}} {
    set_box $x $y $x $y
    getcell $name
    if {$id ne ""} {identify $id}
    return [select bbox]
}

# note: records VAL under KEY in the geometry notes (build/<v>/geo.tcl, read
# by the planted layout faults).
proc dr::layout::note {key val} {
    variable geo
    dict set geo $key $val
}

# bbox_of: {x1 y1 x2 y2} [um] of cell def NAME (loads it, then reloads EDIT).
proc dr::layout::bbox_of {name edit} {
    load $name
    select top cell
    set b [select bbox]
    load $edit
    return $b
}

# label_at: position {x y} [um] of point label LAB inside cell NAME, relative
# to the cell's lower-left corner (findlabel boxes a point label with one
# internal unit: its lower-left is the label point).
proc dr::layout::label_at {name lab edit} {
    load $name
    select top cell
    lassign [select bbox] bx1 by1
    findlabel $lab
    lassign [box values] x1 y1 x2 y2
    load $edit
    return [list [expr {$x1 - $bx1}] [expr {$y1 - $by1}]]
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

# polyres_marks: adds the marking layers LAYERS ({gds datatype ...}) over
# every poly resistor of GDS file GDS (rewritten in place); returns how many
# shapes it added.  Magic 8.3.629's cifout rules for EXTBLOCK and NSD
# ("bloat-all pres,xres,nres (*poly)/a", "bloat-all xres poly") write
# nothing, and without EXTBlock (111/0) the kit LVS finds no rppd or rhigh,
# without nSD (7/0) no rhigh (res_derivations.lvs: polyres_mk = PolyRes &
# EXTBlock; rhigh adds pSD & nSD).  The shape is the kit's own rule: the
# resistor's GatPoly (body and heads, which touch PolyRes 128/0) sized by
# ENC [um], in the cell that holds it.  KLayout Python where Magic cannot.
proc dr::layout::polyres_marks {gds enc layers} {
    set py {
import sys, klayout.db as db
path, enc, layers = sys.argv[1], float(sys.argv[2]), [int(v) for v in sys.argv[3:]]
ly = db.Layout(); ly.read(path)
li = lambda l, d: ly.layer(l, d)
n = 0
for c in ly.each_cell():
    pres = db.Region(c.shapes(li(128, 0)))
    if pres.is_empty():
        continue
    poly = db.Region(c.shapes(li(5, 0))) + pres
    body = poly.merged().interacting(pres)
    # merged across gaps under 2 x 155 nm (Magic's cifout EXTBLOCK rule): no EXTB.b notch
    close = int(round(0.155 / ly.dbu))
    mark = body.sized(int(round(enc / ly.dbu))).merged().sized(close).sized(-close)
    for k in range(0, len(layers), 2):
        c.shapes(li(layers[k], layers[k + 1])).insert(mark)
        n += mark.count()
ly.write(path)
print(n)
}
    if {![info exists ::env(PYTHON_EXE)]} {error "polyres_marks: PYTHON_EXE not set (Python with klayout)"}
    set n [exec $::env(PYTHON_EXE) -c $py $gds $enc {*}$layers]
    if {$n < 1} {error "polyres_marks: no poly resistor (PolyRes 128/0) found in $gds"}
    return $n
}
