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
| fit: DC sweeps of one diode-connected device (Vs 0..0.6 V, plus 0.5 V per further stage; Vds to 1 V; body at the variant's bias) at -40/27/85 C -> vt0, n, theta, gam, gb2, is and their temperature terms; body sweep -> isj, nj, eg (bandgap law); AC at 2.4 GHz -> C1, C2, the a -> out coupling cao (out held at 0 V; cal = cao by the symmetry of the two diodes), C(a) cubic in V(a) from the cell netlist with node a of the last stage exposed, Cin -> crf; then a Newton/Broyden trim against the transistor transient runs in tran.txt: forward isj (27 C pedestal), vt0 (27 C, 0.2 V), kvt, kn (0.5 V at -40 and 85 C), cc (scale of cao, cal; 27 C, 1 V); tied vt0 (27 C, 0.5 V), kvt, kn, cc | `model/fit.tcl` | params.tcl, dr_<v>_model.spice |
| model at the same benches, compared with tran.txt | `model/accuracy.tcl model` | accuracy.txt |
| the same with vt0 + 0.1 V (planted fault) | `model/accuracy.tcl model ... vt0+=0.1 only=...` | planted.txt |

Sampled points (model/accuracy.tcl, `points_mode`), mos_tt / cap_typ, per body mode:

| body | 27 C, 2.4 GHz | 27 C, 1 and 6 GHz | -40 C, 2.4 GHz | 85 C, 2.4 GHz |
|---|---|---|---|---|
| forward (small-signal tap) | 0, 0.05, 0.1, 0.3, 1.0 V | 0.3 V | 0, 0.3, 0.5 V | 0, 0.3, 0.5 V |
| tied (large-signal tap, spec scope reason `tied`) | 0, 0.3, 0.5, 1.0 V | 0.3 V | 0, 0.3, 0.5, 1.0 V | 0, 0.3, 0.5, 1.0 V |

The calibration targets are the 0.5 V points at -40/85 C, the 27 C pedestal
and 0.2 V (forward) or 0.5 V (tied), and 1 V at 27 C; all other points are
held out.  No
temperature or frequency point is dropped for tied; only the 0.05 and 0.1 V
amplitudes, which the spec scope reports rather than signs off for tied.
t_41 prints the point set of each variant.
Bench: ideal sine source with 50 ohm, pad 10 Mohm || 100 fF, mean of v(out) over
0.9..1 us, ngspice reltol 1e-4 and vntol 1e-9 (spec cond `tran_option`; the
default reltol 1e-3 put the tied tap's 0.3 V output 4.8 dB low at -40 C and
5.3 dB low at 6 GHz, an error of the solver, not of the circuit); the output is
the change against zero RF at the same temperature.  For a pair each tap has
its own 50 ohm source resistance and pad load, and both are compared.

Status (2026-12-16, extracted netlists, sizes of variants/: W 4 um, L 0.5 um,
C1 6x6, C2 2x2; reltol 1e-4, vntol 1e-9).  Every variant's worst point is in
docs/results/models.md (`make models`); `make check` builds and gates
tap1_fwd, tap1_tied and att9:

- tap1_fwd: every point within 0.5 dB, worst a85_03 (85 C, 0.3 V) 0.24 dB.
- tap1_tied: every point within 0.5 dB, worst am40_03 (-40 C, 0.3 V) 0.22 dB.
  Its earlier misses (+4.8 dB at -40 C, +4.1 dB at 6 GHz) were the solver's:
  at ngspice's default reltol 1e-3 the transistor run itself read 22 mV
  instead of 48.8 mV at -40 C and 71 mV instead of 131 mV at 6 GHz (the
  rectified current is ~10 nA against 0.1-0.6 mA of capacitive current
  through C1); see spec cond `tran_option`.
- att9: |S21| within 0.0001 dB at every point (a ratio fault, r3 x 0.6, is
  caught; a uniform R or C error of the pad barely moves |S21|, so this check
  does not see it).
- pair1_fwd: both taps within 0.5 dB, worst 0.24 dB.
- Multi-stage taps (the same stage module chained; their inner hold node,
  C2 = 6 fF, makes the a -> out / lo -> a couplings matter, which the
  single-bias AC value of cao only approximates, so the calibration scales
  it, cc, on the 27 C, 1 V point): tap2_tied meets 0.5 dB (worst 0.35 dB);
  tap2_fwd 0.59, tap3_fwd 0.63, tap3_tied 0.71, tap4_fwd 1.15, tap4_tied
  1.90 dB do NOT, all at -40 C (0.3 or 0.5 V), where the upper stages sit far
  above the body and the temperature laws fitted on one device and trimmed
  on the 0.5 V points no longer hold.  They stay FAIL in
  docs/results/models.md and in t_41 wherever they are built.  Open.

Tried and rejected: trimming kca/n/is on 27 C amplitude points (fitted the
trimmed points, worse elsewhere, or diverged); a linear C(a) (1-2 dB at both
ends of the amplitude range; the cubic C(v) replaced it).
