# Behavioural model of the single-stage tap (Verilog-A)

`model/daisy_tap.va` (module `daisy_tap`, pins `rf out gnd vbody`) is a compact
doubler: C1 rf->a, C(a) to gnd, extra rf->gnd capacitance crf, C2 out->gnd,
two diode-connected channels with a source-referenced EKV law (square law at
small RF, linear at large RF; the output resistance, and so the settling,
comes from the same law), and body->n+ junctions on a and out that give the
forward-body-bias pedestal and its temperature dependence (Arrhenius in eg).
Tied variants use the same module with vbody tied to gnd in the wrapper
subcircuit `dr_<v>_model` (pins equal to the cell's).

Flow per variant (`make model VARIANT=tap1_fwd|tap1_tied`, outputs in build/<v>/model/):

| step | script | output |
|---|---|---|
| transistor runs at the sampled points (extracted netlist when present) | `model/accuracy.tcl tran` | tran.txt |
| OSDI | `openvaf model/daisy_tap.va` | daisy_tap.osdi |
| fit: DC sweeps of one diode-connected device (Vd -0.3..1.2 V, Vs 0..0.6 V, body at the variant's bias) at -40/27/85 C -> vt0, n, theta, gam, is and their temperature terms; body sweep -> isj, nj, eg; AC at 2.4 GHz -> C1, C2, C(a) from the cell netlist with node a exposed, Cin -> crf; then isj trimmed so the 27 C pedestal meets tran.txt | `model/fit.tcl` | params.tcl, dr_<v>_model.spice |
| model at the same benches, compared with tran.txt | `model/accuracy.tcl model` | accuracy.txt |
| the same with vt0 + 0.1 V (planted fault) | `model/accuracy.tcl model ... vt0+=0.1 only=...` | planted.txt |

Sampled points (model/accuracy.tcl): mos_tt / cap_typ; 27 C at 2.4 GHz with
0, 0.05, 0.1, 0.3, 1.0 V peak; 0.3 V at 1 and 6 GHz; 0 and 0.3 V at -40 and 85 C.
Bench: ideal sine source with 50 ohm, pad 10 Mohm || 100 fF, mean of v(out) over
0.9..1 us; the output is the change against zero RF at the same temperature.

Status (2026-12-16, extracted netlists): the model does **not** yet meet
0.5 dB.  tap1_fwd: pedestal within 0.01 % at 27 C (trimmed), held-out pedestals
-40 C 64 uV vs 73 uV and 85 C 94 mV vs 103 mV; output change -1.49 dB at 50 mV,
-1.34 dB at 0.1 V, -0.28 dB at 0.3 V, -1.23 dB at 1 V, -2.09 dB at -40 C/0.3 V
(worst), -0.09 dB at 85 C.  tap1_tied: the transistor cell's output change is
negative at 27 C for 0.05..0.3 V (-2.2 mV at 50 mV, -7.6 mV at 0.1 V), so no dB
comparison exists there; t_41 names every such point.
Tried and rejected (worse on held-out points): cubic C(a) from an AC bias
sweep (-4.4 dB at 50 mV); trimming kca/n/vt0/is on 27 C amplitude points
(fitted the trimmed points, +1.7 dB at 0.3 V, or diverged); Vs sweep to 1 V.
