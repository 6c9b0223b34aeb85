# Behavioural models (Verilog-A)

`model/daisy_tap.va` (module `daisy_tap`, ports `rf out lo gnd vbody`) is one
doubler stage: C1 rf->a, C(a) to gnd (cubic in V(a)), the gate-source
couplings a->out (cao) and lo->a (cal), extra rf->gnd capacitance crf, C2
out->gnd, two diode-connected channels with a source-referenced EKV law and a
quadratic body effect (square law at small RF, linear at large RF; the output
resistance, and so the settling, comes from the same law), and body->n+
junctions on a, out (and lo above stage 1) that give the forward-body-bias
pedestal and its temperature dependence (Arrhenius in eg).  The wrapper
subcircuit `dr_<v>_model` (pins equal to the cell's) chains N stages (lo of
stage k = out of stage k-1), two chains for the pair, vbody tied to gnd for
tied bodies.  `model/daisy_att.va` is the T pad (three resistors with their
temperature coefficients and three shunt caps), fitted by `model/att_fit.tcl`
and checked on |S21| by `model/att_accuracy.tcl`.

Flow per variant (`make model VARIANT=v`, every variant with `make -j models`; outputs in build/<v>/model/):

| step | script | output |
|---|---|---|
| transistor runs at the sampled points (extracted netlist when present) | `model/accuracy.tcl tran` | tran.txt |
| OSDI | `openvaf model/daisy_tap.va` | daisy_tap.osdi |
| fit: DC sweeps of one diode-connected device (Vd -0.3..1.2 V, Vs 0..0.6 V, body at the variant's bias) at -40/27/85 C -> vt0, n, theta, gam, is and their temperature terms; body sweep -> isj, nj, eg (bandgap law); AC at 2.4 GHz -> C1, C2, C(a) from the cell netlist with node a exposed, Cin -> crf; then Newton trim against the transistor transient runs in tran.txt: forward isj (27 C pedestal), kvt, kn (0.5 V at -40 and 85 C); tied vt0 (0.5 V, 27 C), kvt, kn (0.5 V at -40 and 85 C) | `model/fit.tcl` | params.tcl, dr_<v>_model.spice |
| model at the same benches, compared with tran.txt | `model/accuracy.tcl model` | accuracy.txt |
| the same with vt0 + 0.1 V (planted fault) | `model/accuracy.tcl model ... vt0+=0.1 only=...` | planted.txt |

Sampled points (model/accuracy.tcl, `points_mode`), mos_tt / cap_typ, per body mode:

| body | 27 C, 2.4 GHz | 27 C, 1 and 6 GHz | -40 C, 2.4 GHz | 85 C, 2.4 GHz |
|---|---|---|---|---|
| forward (small-signal tap) | 0, 0.05, 0.1, 0.3, 1.0 V | 0.3 V | 0, 0.3, 0.5 V | 0, 0.3, 0.5 V |
| tied (large-signal tap, spec scope reason `tied`) | 0, 0.3, 0.5, 1.0 V | 0.3 V | 0, 0.3, 0.5, 1.0 V | 0, 0.3, 0.5, 1.0 V |

The 0.5 V points at -40/85 C (and 27 C for tied) are the calibration
targets of the temperature laws; all other points are held out.  No
temperature or frequency point is dropped for tied; only the 0.05 and 0.1 V
amplitudes, which the spec scope reports rather than signs off for tied.
t_41 prints the point set of each variant.
Bench: ideal sine source with 50 ohm, pad 10 Mohm || 100 fF, mean of v(out) over
0.9..1 us; the output is the change against zero RF at the same temperature.

STATUS_PLACEHOLDER
