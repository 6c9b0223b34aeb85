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

Status: see the end of this file (current sizes W 4 um, L 0.5 um).
w 8 um, l 1 um, C1 6x6, C2 2x2): the model does **not** yet meet 0.5 dB at
every point.  tap1_fwd: all seven 27 C points within 0.44 dB (0.05..1 V, 1 to
6 GHz), pedestal trimmed at 27 C; the temperature points fail: -40 C / 0.3 V
-0.57 dB, 85 C / 0.3 V +1.38 dB (worst) with C(v) per temperature (before:
-0.98 / +1.74 dB); pedestals -40 C 61 uV vs 82 uV, 85 C 39 mV vs 43 mV.  tap1_tied: the transistor cell's output change is
negative at 27 C for 0.05 and 0.1 V (-13.4 mV, -6.6 mV at 1 us), so no dB
comparison exists there, and the model is +2.4..+4.2 dB high at 0.3 V and
+21 dB at -40 C; t_41 names every such point.
Tried and rejected: trimming kca/n/vt0/is on 27 C amplitude points (fitted
the trimmed points, worse elsewhere, or diverged); Vs sweep to 1 V (worse).
A linear C(a) (the first version) cost 1-2 dB at both ends of the amplitude
range with the l = 1 um devices; the cubic C(v) replaced it.
Next steps: the channel and pedestal-junction temperature laws (the 85 C error); for tied bodies,
find why the cell's output goes negative at small RF before fitting to it.
