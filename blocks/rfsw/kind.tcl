# kind.tcl -- block kind `rfsw`: a series-shunt RF switch of thick-gate
# sg13_hv_nmos for the loopback test modes of document 003 (Figure 12:
# switches S1-S4 around the -9 dB pad), 50-ohm ports, 3.3 V gate drive.
#
#   MS  p1 -> p2     series device, gate gs, body gnd (p substrate)
#   MH  p2 -> gnd    shunt device,  gate gh, body gnd
#   RGS ctl  -> gs   rppd gate resistor of MS (body: its guard ring, gnd)
#   RGH ctlb -> gh   rppd gate resistor of MH
# On: ctl = 3.3 V, ctlb = 0.  Off (isolating): ctl = 0, ctlb = 3.3 V.  The
# large gate resistors let each gate follow the RF swing (the gate floats
# at RF), so the on device keeps its Vgs over the swing and the off device
# is not turned on by it; the DC ports sit at 0 V (the 50-ohm system).
# The bodies stay on the substrate: an isolated p-well body would need its
# tub terminal named, which the kit LVS cannot do (IHP-Open-PDK issues
# 875/910, README "Tool notes"); docs/sizing/rfsw.md measures what the
# tied body costs (off-state largest input, P1dB).

namespace eval dr::rfsw {
    variable keys {
        w_series {type real min 10.0 max 400.0 unit um default 150.0
                  why "series MS total W: Ron against Coff (docs/sizing/rfsw.md); 400 um project cap"}
        w_shunt  {type real min 10.0 max 400.0 unit um default 80.0
                  why "shunt MH total W: isolation (docs/sizing/rfsw.md); 400 um project cap"}
        l        {type real min 0.45 max 1.0 unit um default 0.45
                  why "gate length: sg13_hv_nmos lmin 0.45 um (kit generator); 1 um project cap"}
        finger_w {type real min 3.0 max 8.0 unit um default 5.0
                  why "finger width: W / finger_w a whole number of fingers; the layout is verified at 3, 5 and 8 um (size-sweep cases sz_sw_f3, sw1, sz_loop_f8)"}
        r_gate   {type real min 2000 max 50000 unit ohm default 10000
                  why "gate resistor (rppd): >= 10x the gate reactance at 1 GHz (docs/sizing/rfsw.md); 50 kohm project cap (switching time)"}
        z0       {type real min 10.0 max 200.0 unit ohm default 50.0 why "reference impedance (brief: 50 ohm)"}
        vctl     {type real min 3.0 max 3.6 unit V default 3.3 why "control high level: sg13_hv_nmos 3.3 V +-10 % (brief: 3.0-3.6 V)"}
    }
    variable rg_w 0.5          ;# um: rppd gate-resistor width, the kit minimum (Rppd.a / generator wmin)
    variable rppd_grid 0.01    ;# um: rppd length grid the layout draws
}

# check: W / finger_w is a whole number of fingers for both devices.
proc dr::rfsw::check {file d} {
    foreach k {w_series w_shunt} {
        set n [expr {[dict get $d $k] / [dict get $d finger_w]}]
        if {abs($n - round($n)) > 1e-6} {
            error "$file: key '$k' = '[dict get $d $k]' is not a whole number of fingers of finger_w [dict get $d finger_w] um, allowed multiples of finger_w"
        }
    }
}

# fingers: the finger count of total width W [um] of D.
proc dr::rfsw::fingers {d w} {
    return [expr {int(round($w / [dict get $d finger_w]))}]
}

# rppd_r: resistance [ohm] of one rppd body W x L [um] at sheet RSH (the kit
# model: body plus two heads; the same formula as the attenuator's).
proc dr::rfsw::rppd_r {w l rsh} {
    return [dr::atten::rppd_r $w $l $rsh]
}

# rg_geometry: dict {w l r} of the gate resistor of D at res_typ: width
# rg_w, length solved from the model and snapped to the grid.
proc dr::rfsw::rg_geometry {d} {
    variable rg_w; variable rppd_grid
    set rsh [dr::kit::rsh_rppd res_typ]
    set heads [rppd_r $rg_w 0.0 $rsh]
    set r [dict get $d r_gate]
    if {$r <= $heads} {error "r_gate $r ohm is below the two rppd heads ($heads ohm)"}
    set l [expr {($r - $heads) * ($rg_w + $::dr::atten::dw_um) / $rsh}]
    set l [expr {round($l / $rppd_grid) * $rppd_grid}]
    return [dict create w $rg_w l [format %.2f $l] r [rppd_r $rg_w $l $rsh]]
}

# describe: one line naming the circuit (netlist header).
proc dr::rfsw::describe {d} {
    return "DaisyRectifier series-shunt RF switch, sg13_hv_nmos W [dict get $d w_series] / [dict get $d w_shunt] um, L [dict get $d l] um, gate resistors [dict get $d r_gate] ohm"
}

# pins: the two ports, the control and its complement, ground.
proc dr::rfsw::pins {d} {
    return {{p1 inout signal left} {p2 inout signal right} {ctl input signal top} {ctlb input signal top} {gnd inout ground bottom}}
}

# switch_devices: the four records of one switch; SFX is appended to every
# device and internal net; P1 P2 CTL CTLB name its port and control nets.
proc dr::rfsw::switch_devices {d {sfx ""} {p1 p1} {p2 p2} {ctl ctl} {ctlb ctlb}} {
    set l [dict get $d l]
    set g [rg_geometry $d]
    set rg [list w [dict get $g w] l [dict get $g l]]
    set ms [list w [dict get $d w_series] l $l ng [fingers $d [dict get $d w_series]]]
    set mh [list w [dict get $d w_shunt] l $l ng [fingers $d [dict get $d w_shunt]]]
    return [list \
        [list MS$sfx sg13_hv_nmos [list $p1 gs$sfx $p2 gnd] $ms] \
        [list MH$sfx sg13_hv_nmos [list $p2 gh$sfx gnd gnd] $mh] \
        [list RGS$sfx rppd [list $ctl gs$sfx gnd] $rg] \
        [list RGH$sfx rppd [list $ctlb gh$sfx gnd] $rg]]
}

# devices: the records of the switch cell.
proc dr::rfsw::devices {d} {
    return [switch_devices $d]
}

dr::kind::load atten

namespace eval dr::rfsw {
    # the kit corner files of the benches: thick-gate MOS (lib/bench_lib.tcl)
    variable corner_libs {cornerMOShv.lib mos cornerCAP.lib cap cornerRES.lib res}
    variable model_va daisy_rfsw.va
    # planted faults (lib/fault_spec.tcl, on the hand-written netlist): name
    # {edits} benches row that must FAIL.  rgate_short (RGS 1000x wider and
    # 1000x shorter: 0.01 ohm) lowers the largest input off from 12.2-14.9 to
    # 5.6-8.2 dBm and P1dB from 19.3-20.1 to 13.5-16.7 dBm on the hand
    # netlist, both still above their limits (5 / 10 dBm), so it is caught by
    # what it breaks first: the on gate, AC-grounded, puts the gate
    # capacitance onto both ports (loss at 6 GHz 1.35 -> 2.63 dB typical).
    variable spec_faults {
        series_half  {{XMS w 0.5}}     sparam il24
        shunt_gone   {{XMH drop}}      sparam iso24
        rgate_short  {{XRGS w 1000} {XRGS l 0.001}} sparam il6
    }
    variable layout_faults {}
    variable model_planted {ron*=2.0}
}

source [file join [dr::kind::dir rfsw] spec.tcl]
