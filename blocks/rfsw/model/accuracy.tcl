# accuracy.tcl -- the switch model (daisy_rfsw.va, fitted by fit.tcl)
# against the cell netlist (extracted when present): |S21| between Z0 ports
# on and off at the sampled points, both sides typical.  The cell is also
# run at the stacked corners (on, 2.4 GHz), reported as comment lines: the
# model is typical-only, so those are the corner spread, not an error.
# Report format: lib/model_lib.tcl (|S21| linear as the value and its
# change; err_db = 20 log10(model / cell)).  The loopback kind uses the
# same decks with its own cell (ports in, out).

namespace eval dr::swacc {
    # sampled points: name state temp(C) f(Hz)
    variable points {
        on27_1g    on   27 1e9
        on27_2g4   on   27 2.4e9
        on27_6g    on   27 6e9
        onm40_2g4  on  -40 2.4e9
        on85_2g4   on   85 2.4e9
        off27_2g4  off  27 2.4e9
        off27_6g   off  27 6e9
    }
    # cell-only corner runs: name mos res temp vctl-relative
    variable corner_points {
        c_ss_hot mos_ss res_wcs 85 0.9091
        c_ff_cold mos_ff res_bcs -40 1.0909
    }
}

# deck: |S21| of subcircuit DUT (file INC) in STATE at TEMP, F; MOS, RES
# corner sections, control VCTL; PRE: extra control lines (OSDI loads).
proc dr::swacc::deck {d dut inc state temp f mos res vctl pre} {
    set z0 [dict get $d z0]
    lassign [expr {$state eq "on" ? [list $vctl 0] : [list 0 $vctl]}] vc vcb
    set t "* rfsw accuracy bench $dut $state T=$temp f=$f $mos $res\n[dr::swfit::libs $mos $res]"
    append t ".include $inc\n.temp $temp\nVc c 0 $vc\nVcb cb 0 $vcb\n"
    append t "Vs src 0 dc 0 ac 1\nRs src a1 $z0\nRl a2 0 $z0\n[dr::swfit::inst dut $dut a1 a2 c cb]"
    append t ".control\n$pre"
    append t "ac lin 1 $f $f\nlet s21 = mag(2 * v(a2) / v(src))\necho RESULT s21 \$&s21\n.endc\n.end\n"
    return $t
}

# run: runs JOBS (list of key state temp f mos res vrel) with DUT (file
# INC) in DIR; returns dict key -> |S21|.
proc dr::swacc::run {d dut inc dir pre jobs} {
    dr::msim::prepare $dir
    set decks {}
    foreach {key state temp f mos res vrel} $jobs {
        set p [file join $dir $key.cir]
        dr::msim::write $p [deck $d $dut $inc $state $temp $f $mos $res [expr {[dict get $d vctl] * $vrel}] $pre]
        lappend decks $key $p
    }
    set res [dr::msim::run_many [dict values $decks]]
    set out [dict create]
    dict for {key p} $decks {dict set out $key [dict get $res $p s21]}
    return $out
}

# jobs: the runs of the sampled points (and, with CORNERS, the corner runs).
proc dr::swacc::jobs {corners} {
    variable points; variable corner_points
    set j {}
    foreach {name st t f} $points {lappend j $name $st $t $f mos_tt res_typ 1.0}
    if {$corners} {
        foreach {name m r t v} $corner_points {lappend j $name on $t 2.4e9 $m $r $v}
    }
    return $j
}

# report: the OUT text from cell results TR and model results MR.
proc dr::swacc::report {cell ovs tr mr} {
    variable points; variable corner_points
    set txt "# model vs transistor, $cell, overrides: $ovs\n"
    append txt "# body none (switch: |S21| on and off between 50 ohm ports); sampled points:[join [lmap {n s t f} $points {
        format " %s %s C/%g GHz" $s $t [expr {$f / 1e9}]}] ,]\n"
    append txt "# point temp f amp v_tran v_model dv_tran dv_model err_db\n"
    set worst ""; set wdb -1
    foreach {name st temp f} $points {
        set vt [dict get $tr $name]; set vm [dict get $mr $name]
        lassign [dr::msim::accuracy_line $name $temp $f 1 $vt $vm $vt $vm] line ae
        append txt "$line\n"
        if {$ae > $wdb} {set wdb $ae; set worst $name}
    }
    foreach {name m r t v} $corner_points {
        set vt [dict get $tr $name]; set vm [dict get $mr on27_2g4]
        append txt [format "# corner %s %s %s %s C ctl x%s, 2.4 GHz on: transistor |S21| %.6g (IL %.3f dB), typical model %.6g, %+.3f dB (corner spread, model is typical-only)\n" \
            $name $m $r $t $v $vt [expr {-20 * log10($vt)}] $vm [expr {20 * log10($vm / $vt)}]]
    }
    append txt "worst $worst [format %.5f $wdb]\n"
    return $txt
}
