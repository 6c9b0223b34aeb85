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
foreach dr_pair_b {amplitude flatness settling} {
    proc dr::pair::decks_$dr_pair_b {ctx} "dr::tap::decks_$dr_pair_b \[half_context \$ctx\]"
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

# bench_context: the tap's body pin, and the pair's own pin nodes.
proc dr::pair::bench_context {ctx} {
    return [dr::tap::bench_context $ctx]
}

# half_context: CTX with the wrapper cell <cell>_half (pins rf out gnd
# ?vbody?) around the pair: tap b on the 50 ohm source resistance and the
# pad load.  Writes OUT/half.spice.
proc dr::pair::half_context {ctx} {
    set cell [dict get $ctx cell]
    set body [expr {[dict get $ctx bodypin] ne "" ? " vbody" : ""}]
    set t "* bench wrapper: tap a of the pair $cell (blocks/pair/bench.tcl)\n"
    append t ".include [dict get $ctx net]\n.subckt ${cell}_half rf out gnd$body\n"
    append t "Xpair rf out rf_b out_b gnd$body $cell\n"
    append t "Rsb rf_b gnd [dr::cond::get source_ohm]\nRpb out_b gnd [dict get $::dr::tap::cond pad_r_ohm]\n"
    append t "Cpb out_b gnd [dict get $::dr::tap::cond pad_c_f]\n.ends ${cell}_half\n"
    set path [file join [dict get $ctx out] half.spice]
    dr::io::write_atomic $path $t
    return [dict merge $ctx [dict create net $path cell ${cell}_half]]
}

# deck: a pair deck of template TPL (benches/) at corner C.
proc dr::pair::deck {ctx name tpl c extra {mm 0}} {
    set map [dict merge [dr::tap::common_map $ctx $c] [dict create HEADER [dr::bench::header $c [dict get $ctx net] $mm]] $extra]
    set text [dr::bench::fill [dr::bench::template pair $tpl] $map]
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

# lna_context: the half context (tap a alone for the transfer curve and the
# input admittance) with the pair on the LNA: tap a on in, tap b on out.
proc dr::pair::lna_context {ctx} {
    set h [half_context $ctx]
    dict set h taps "XP in o1 out o2 0 [dict get $ctx bodypin] [dict get $ctx cell]"
    return $h
}
