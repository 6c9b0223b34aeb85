# spec.tcl -- the loopback path's specification as data (lib/spec.tcl
# explains the fields).  Document 003 (Figure 12) builds its loopback from
# switches around the -9 dB pad; Figure 13 shows the path flat over 1-6 GHz.

namespace eval dr::loopback {
    # rows compared between the R+C and the C-only extraction (lib/rc_compare.tcl):
    # the path loss, its flatness and the isolation
    variable rc_rows {loss_err flat iso24}
    variable rows {
        loss_err {figure "Loss at 2.4 GHz against atten_db + two switches' loss" unit dB kind max
              brief "9 dB plus the two switches' loss (issue 15)" limit 1.0
              reason "Project tolerance: the expected loss is atten_db plus twice the insertion loss of the same switch (hand-written netlist, same corner, same deck); 1 dB covers the pad's rppd spread (att9: within 0.5 dB), the switches' extraction (0.1 to 0.2 dB each) and the wiring between them."
              bench loopback_tb_sparam from {sparam loss_err 1.0}}
        flat {figure "Loss flatness, max - min over 1 to 6 GHz" unit dB kind max
              brief "flat over 1-6 GHz (document 003, Figure 13)" limit 1.5
              reason "Project limit: the pad is flat within 0.1 dB; each switch's loss rises about 0.3 dB from 1 to 6 GHz (its off shunt capacitance), so two switches and the pad stay within 1.5 dB."
              bench loopback_tb_sparam from {sparam flat 1.0}}
        iso24 {figure "Isolation with both switches off, 2.4 GHz" unit dB kind min
              brief "- (issue 15: isolation with both switches off)" limit 80
              reason "Project limit from the parts' limits: two switches at their 40 dB (blocks/rfsw/spec.tcl) and the 9 dB pad give 89 dB; 80 dB leaves 9 dB for the coupling across the cell's wiring (the control runs cross the pad).  The application needs less: the loop from an LNA's output back to its input must stay 40 dB below a 20 dB gain (60 dB); the tighter figure is what catches a missing shunt device (69-71 dB without both, planted fault shunts_gone)."
              bench loopback_tb_sparam from {sparam iso24 1.0}}
        match {figure "|S11| at in, path on, worst over 1 to 6 GHz" unit dB kind max
              brief "input match (issue 15)" limit -10
              reason "Project limit from the parts' limits: the first switch's |S11| (<= -12 dB, blocks/rfsw/spec.tcl, set by its port capacitance) and the pad's (<= -20 dB, att9) add in the worst phase to -9.1 dB; the pad attenuates the second switch's reflection by 18 dB.  -10 dB (VSWR 1.9).  First extraction: -11.8 dB at ss/85 C."
              bench loopback_tb_sparam from {sparam s11 1.0}}
        area {figure "Area" unit um^2 kind max brief "-" limit 4000
              reason "Project limit: two switches (about 900 um^2 each) and the 9 dB pad with their wiring."
              bench layout from {layout area 1}}
    }
}

# spec: the hook lib/spec.tcl calls.
proc dr::loopback::spec {d} {
    return [dict create rows $::dr::loopback::rows scope {} none ""]
}

# spec_tables: the table docs/spec.md prints.
proc dr::loopback::spec_tables {} {
    return [list "loopback path: switch + 9 dB pad + switch (issue 15)" \
        [dict create kind loopback w_series 140.0 w_shunt 220.0 l 0.45 finger_w 5.0 r_gate 10000 z0 50.0 vctl 3.3 atten_db 9.0]]
}
