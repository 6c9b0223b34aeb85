# lib.tcl -- small Magic drawing helpers shared by the DaisyRectifier layout.
# Coordinates in um, snapped to the 5 nm grid; every value a caller passes
# comes from layout/rules.tcl or from the variant dict.

namespace eval dr::layout {}

# sn: V [um] snapped to the manufacturing grid.
proc dr::layout::sn {v} {
    set g [rule grid]
    return [format %.3f [expr {round($v / $g) * $g}]]
}

# bx: sets Magic's box to X1 Y1 X2 Y2 [um].
proc dr::layout::bx {x1 y1 x2 y2} {
    box [sn $x1]um [sn $y1]um [sn $x2]um [sn $y2]um
}

# rect: paints LAYER over X1 Y1 X2 Y2 [um].
proc dr::layout::rect {layer x1 y1 x2 y2} {
    bx $x1 $y1 $x2 $y2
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

# pin: label NAME on LAYER over X1 Y1 X2 Y2 [um] and make it port IDX.
proc dr::layout::pin {name layer idx x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
}

# gen: generates kit device KIND (sg13g2::KIND) with PARAMS at X Y [um] in
# the edit cell and renames its cell def to NEWNAME; returns NEWNAME.
proc dr::layout::gen {kind newname x y params} {
    set before [cellname list allcells]
    bx $x $y $x $y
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
    bx $x $y $x $y
    getcell $name
    if {$id ne ""} {identify $id}
    return [select bbox]
}

# note: records rectangle or value VAL under KEY in the geometry dict that
# build.tcl writes to build/<v>/geo.tcl (used to plant layout faults).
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
