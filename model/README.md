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

Status (2026-12-16 03:30 UTC, extracted netlists, sizes of variants/ at
commit b8a96ce: W 4 um, L 0.5 um, C1 6x6, C2 2x2):

tap1_fwd meets 0.5 dB at every sampled point: worst a27_005 (27 C, 0.05 V)
-0.44 dB; 1 V -0.41 dB; -40 C / 0.3 V +0.06 dB; 85 C / 0.3 V +0.21 dB (held
out; before the temperature trim: -0.57 / +1.38 dB at the older sizes).
Pedestals (reported): 27 C 8.32 mV (trimmed), -40 C 37 uV vs 63 uV, 85 C
48.7 mV vs 50.2 mV.  Temperature laws: the DC sweeps of a lone device give
kvt, kn, xt and the junction eg, but kn from DC (-0.99e-3/K) left about +1 dB at
85 C; the Newton trim on the 0.5 V transient runs at -40 and 85 C gives
kvt -0.59e-3 V/K (DC -0.86e-3), kn +0.58e-3 /K; vt0 0.280 V (DC 0.272 V) (params.tcl keeps the DC
values as _kvt_dc, _kn_dc).

tap1_tied does NOT meet 0.5 dB at every large-signal point (see TIED below).

Tried and rejected: trimming kca/n/is on 27 C amplitude points (fitted the
trimmed points, worse elsewhere, or diverged); Vs sweep to 1 V (worse).
A linear C(a) cost 1-2 dB at both ends of the amplitude range; the cubic
C(v) replaced it.

TIED (large-signal point set above; transistor vs model output change, dB):
27 C 2.4 GHz 0.3 V 109 vs 119 mV +0.77 dB (FAIL); 0.5 V -0.00 (target);
1 V -0.24; 1 GHz 0.3 V -0.12; 6 GHz 0.3 V 71 vs 113 mV +4.07 dB (FAIL);
-40 C 0.3 V 22 vs 38 mV +4.82 dB (FAIL, worst); 0.5 V -0.01 (target); 1 V
-0.28; 85 C 0.3 V +0.33; 0.5 V +0.00 (target); 1 V -0.23.
What remains: at 0.3 V the tied diodes sit at the edge of conduction, where
the transistor cell is frequency dependent (122 / 109 / 71 mV at 1 / 2.4 /
6 GHz) and falls off steeply in the cold; the model has no element for that
(its output is flat in frequency: 121 / 119 / 113 mV).  Candidates: the
extracted series resistance and gate-drain/overlap coupling of M2 at node a,
or an incomplete 1 us settling (gigaohm zero-bias resistance) at 0.3 V.
t_41 stays FAIL for tap1_tied and names these points.
