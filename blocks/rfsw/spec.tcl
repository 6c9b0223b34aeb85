# spec.tcl -- the RF switch's specification as data (lib/spec.tcl explains
# the fields).  Anchor figure beside each row: published 0.13-0.35 um CMOS
# series-shunt switches reach about 1 dB insertion loss and 40 dB isolation
# at 2.4 GHz (issue 15).  Measured reasons: docs/sizing/rfsw.md.
# No Monte Carlo row: no figure of the switch depends on matching (one
# series and one shunt device, no pair whose difference is read); the MOS
# hv, rppd and temperature corners bound its spread.

namespace eval dr::rfsw {
    # rows compared between the R+C and the C-only extraction (lib/rc_compare.tcl):
    # the on-state loss and the off-state isolation
    variable rc_rows {il24 iso24 iso6}
    variable rows {
        il24 {figure "Insertion loss on, 2.4 GHz" unit dB kind max
              brief "about 1 dB at 2.4 GHz (published 0.13-0.35 um CMOS switches)" limit 1.5
              reason "Project limit: the loopback reads a gain through two switches and the 9 dB pad, so the switch loss must be small against the pad and known, not minimal; 1.5 dB over corners leaves the extracted typical near the anchor (Ron of the 140 um series device at 3.0 V, ss, 85 C sets the worst corner; docs/sizing/rfsw.md)."
              bench rfsw_tb_sparam from {sparam il24 1.0}}
        il6  {figure "Insertion loss on, 6 GHz" unit dB kind max
              brief "- (the anchor is given at 2.4 GHz)" limit 2.0
              reason "Project limit: the off shunt device and the junctions load port 2 at 6 GHz; 2 dB keeps the 1-6 GHz loopback flatness within the pad's 1 dB plus the switches."
              bench rfsw_tb_sparam from {sparam il6 1.0}}
        iso24 {figure "Isolation off, 2.4 GHz" unit dB kind min
              brief "about 40 dB at 2.4 GHz (published 0.13-0.35 um CMOS switches)" limit 40
              reason ""
              bench rfsw_tb_sparam from {sparam iso24 1.0}}
        iso6 {figure "Isolation off, 6 GHz" unit dB kind min
              brief "- (the anchor is given at 2.4 GHz)" limit 28
              reason "Project limit: the series off capacitance halves its reactance from 2.4 to 6 GHz (-8 dB of isolation) and the shunt Ron stays; 28 dB keeps a loopback path with both switches off more than 60 dB below the through path."
              bench rfsw_tb_sparam from {sparam iso6 1.0}}
        s11  {figure "|S11| on, worst over 1 to 6 GHz" unit dB kind max
              brief "matched to Z0 = 50 ohm (no figure)" limit -12
              reason "Project limit, set from the extraction (docs/sizing/rfsw.md): the interdigitated Metal2 stripes add about 20 fF p1-p2 and 20 fF p2-gnd per 150 um of W, and at 6 GHz the port capacitance, not Ron, sets |S11| (-13 to -14 dB for every candidate size from 120/200 to 150/240 um at ss/85 C). -12 dB (VSWR 1.67): between two switches the 9 dB pad attenuates the round trip by 18 dB, so the ripple stays below +-0.1 dB; the loopback's own loss and match rows judge the path."
              bench rfsw_tb_sparam from {sparam s11 1.0}}
        p1db {figure "Input P1dB on, 2.4 GHz (available power)" unit dBm kind min
              brief "-" limit 10
              reason "Project limit: the switch carries an LNA's output into the loopback; 10 dBm is above the output P1dB of a 1.2 V LNA of this kind (about 0 to 5 dBm), so the switch never sets the compression that the tap measures."
              bench rfsw_tb_power from {power p1db 1.0}}
        poff {figure "Largest input off: 1 dB compression of port 1, 2.4 GHz" unit dBm kind min
              brief "-" limit 5
              reason "Project limit: in normal operation the off switch hangs on the LNA output, so it must not clip that node below the LNA's own output compression, 0 to 5 dBm for a 1.2 V LNA of this kind: 5 dBm. The series device held off through its gate resistor sets the figure: the gate follows half the swing, so the device turns on late; with the gate resistor shorted (hand netlist) the figure falls from 12.2-14.9 to 5.6-8.2 dBm."
              bench rfsw_tb_power from {power poff 1.0}}
        tsw  {figure "Switching time of the control (50 % ctl to 90 % / 10 % RF level)" unit ns kind max
              brief "-" limit 50
              reason "Project limit: the test modes change at a BIST sequencer's pace (microseconds); 50 ns bounds the gate RC (r_gate times the gate capacitance)."
              bench rfsw_tb_switching from {switching tsw 1e9}}
        ictl {figure "DC current of a control pin, high" unit nA kind max
              brief "-" limit 10
              reason "Project limit: the control pins drive gates only; 10 nA flags any DC path (a leaky gate or a resistor to a port) in a 3.3 V control line."
              bench rfsw_tb_switching from {switching ictl 1e9}}
        area {figure "Area" unit um^2 kind max brief "-" limit 2500
              reason "Project limit: the hv devices (360 um of gate in 5 um fingers) and two 10 kohm rppd resistors; 2500 um^2 keeps two loopback switches and the pad beside a 1500 um^2 tap within the loopback's 4000 um^2."
              bench layout from {layout area 1}}
    }
}

# spec: the hook lib/spec.tcl calls.
proc dr::rfsw::spec {d} {
    return [dict create rows $::dr::rfsw::rows scope {} none ""]
}

# spec_tables: the table docs/spec.md prints.
proc dr::rfsw::spec_tables {} {
    return [list "thick-gate RF switch (issue 15)" [dict create kind rfsw w_series 140.0 w_shunt 220.0 l 0.45 finger_w 5.0 r_gate 10000 z0 50.0 vctl 3.3]]
}
