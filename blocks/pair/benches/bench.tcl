# bench.tcl -- the pair's benches: tap a of the laid-out pair through the
# tap benches (a wrapper cell keeps tap b beside it in its own application,
# so the coupling between the taps stays in every bench), and the two
# benches that need both taps: mc (tap-to-tap offset of the laid-out pair
# with the kit mismatch sections), and loading, gain and compression on the
# LNA under test (tap a at the LNA's input, tap b at its output, as the user
# wires them; the tap's templates with the pair in place of two taps).

dr::kind::source_part tap benches/bench.tcl

namespace eval dr::pair {
    variable benches $::dr::tap::benches
    variable forms   $::dr::tap::forms
}

# the tap benches that drive tap a alone, through the wrapper
foreach dr_pair_b {amplitude flatness settling replica bodymode} {
    proc dr::pair::decks_$dr_pair_b {ctx} "dr::tap::decks_$dr_pair_b \$ctx"
    proc dr::pair::parse_$dr_pair_b {ctx decks} "dr::tap::parse_$dr_pair_b \$ctx \$decks"
}
unset dr_pair_b
# the benches on the LNA: the tap's, with the laid-out pair on the LNA
foreach dr_pair_b {loading gain compression} {
    proc dr::pair::decks_$dr_pair_b {ctx} "dr::tap::decks_$dr_pair_b \[lna_context \$ctx\]"
    proc dr::pair::parse_$dr_pair_b {ctx decks} "dr::tap::parse_$dr_pair_b \$ctx \$decks"
}
unset dr_pair_b
proc dr::pair::parse_mc   {ctx decks} {return [dr::tap::parse_mc $ctx $decks]}

# pair_context: CTX whose decks see the pair's two sensing taps (pins rf_a
# out_a rf_b out_b gnd ?vbody?); a replica pair's out_ref_a and out_ref_b
# sit on the pad load inside the wrapper.
proc dr::pair::pair_context {ctx} {
    if {![dr::tap::replica [dict get $ctx d]]} {return $ctx}
    return [dr::tap::wrap_context $ctx pairview {rf_a rf_a out_a out_a rf_b rf_b out_b out_b}]
}

# deck: a pair deck of template TPL (benches/) at corner C, on the pair's
# two sensing taps.
proc dr::pair::deck {ctx name tpl c extra {mm 0}} {
    set ctx [pair_context $ctx]
    lassign [dr::tap::body_map $ctx $c [dr::bench::template pair $tpl]] tt bmap
    set map [dict merge [dr::tap::common_map $ctx $c] $bmap [dict create HEADER [dr::bench::header $c [dict get $ctx net] $mm]] $extra]
    set text [dr::bench::fill $tt $map]
    return [list [dr::bench::write_deck [dict get $ctx out] ${name}_[dr::bench::corner_name $c] $text] $c]
}

# decks_mc: the laid-out pair's offset, one state per seed.
proc dr::pair::decks_mc {ctx} {
    set c [lindex [dr::tap::corners [dict get $ctx form] mc] 0]
    set seeds {}
    for {set i 1} {$i <= [dr::cond::get [dict get $ctx F mc]]} {incr i} {
        lappend seeds [expr {[dr::cond::get mc_seed] + $i}]
    }
    set ckt [lindex [deck $ctx mc_pair pair_tb_mc_pair.spice $c [dr::tap::tran_windows $ctx] 1] 0]
    set extra [dict merge [dr::tap::tran_windows $ctx] [dict create PAIRCKT [file tail $ckt] SEEDS $seeds]]
    return [list [dr::tap::deck $ctx mc tap_tb_mc.spice $c $extra 1]]
}

# lna_context: the single-tap context (tap a alone, for the transfer curve
# and the input admittance) with the pair on the LNA: tap a on in, tap b on
# out.
proc dr::pair::lna_context {ctx} {
    if {[dr::tap::replica [dict get $ctx d]]} {
        error "the LNA benches do not take a pair of replica taps yet (its sensing taps' view is not in the deck's netlist)"
    }
    set h [dr::tap::single_context $ctx]
    dict set h taps "XP in o1 out o2 0 @BODYPIN@ [dict get $ctx cell]"
    return $h
}
