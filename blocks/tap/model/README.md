# Behavioural models (Verilog-A)

`blocks/tap/model/daisy_tap.va` (module `daisy_tap`, ports `rf out lo gnd vbody`) is one
doubler stage: C1 rf->a, C(a) to gnd (cubic in V(a)), the gate-source
couplings a->out (cao) and lo->a (cal), extra rf->gnd capacitance crf, C2
out->gnd, the rest of the hold nodes' capacitance (cout on out, clo on lo:
junctions, gate-bulk, wiring), two diode-connected channels with a
source-referenced EKV law and a body effect quadratic in Vsb with a
temperature slope (square law at small RF, linear at large RF; the output
resistance, and so the settling, comes from the same law), and body->n+
junctions on a, out (and lo above stage 1) that give the forward-body-bias
pedestal and its temperature dependence (Arrhenius in eg).  The wrapper
subcircuit `dr_<v>_model` (pins equal to the cell's) chains N stages (lo of
stage k = out of stage k-1), two chains for the pair, vbody tied to gnd for
tied bodies.  `blocks/atten/model/daisy_att.va` is the T pad (three resistors with their
temperature coefficients and three shunt caps), fitted by `blocks/atten/model/fit.tcl`
and checked on |S21| by `blocks/atten/model/accuracy.tcl`.

The fitted modelcard of each tap variant is a committed view,
`views/<v>/dr_<v>_model.spice` (two `.model` lines and the wrapper).  Fitting
costs 10-20 CPU-min a variant, so `make model VARIANT=v` (or `make -j models`
for all) refits it and copies it there; `make`, `make VARIANT=v` and `make
check` compile the .va to OSDI and run the committed card against fresh
transistor runs of the extracted layout.  A layout or bench change that the
card no longer follows fails t_41 until the card is refitted.  A variant
without a committed card (a new dict) is fitted by `make` on the way.

Flow per variant (outputs in build/<v>/model/):

| step | script | output |
|---|---|---|
| transistor runs at the sampled points (extracted netlist when present) | `lib/model.tcl ref` (hook model_ref) | ref.txt |
| OSDI | `openvaf blocks/tap/model/daisy_tap.va` | model.osdi |
| fit (`make model`): DC sweeps of one diode-connected device (Vs 0..0.6 V, plus 0.5 V per further stage; Vds to 1 V; body at the variant's bias) at -40/27/85 C -> vt0, n, theta, gam, gb2, is and the temperature slopes kvt, kn, kgam, xt; body sweep -> isj, nj, eg (bandgap law); AC at 2.4 GHz -> C1, C2, the a -> out coupling cao (out held at 0 V; cal = cao by the symmetry of the two diodes), C(a) cubic in V(a) with node a of the last stage exposed, the out node and the last stage's lo (inner hold node) at 0.2 V -> cout, clo, Cin -> crf; then a weighted Levenberg-Marquardt trim against ref.txt (`cal_set` in fit.tcl) | `lib/model.tcl fit` (fit.tcl) | params.tcl, fit.spice -> views/<v>/dr_<v>_model.spice by `make model` |
| committed card at the same benches, compared with ref.txt | `lib/model.tcl check` | accuracy.txt |
| the same with vt0 + 0.1 V (planted fault, model_planted in kind.tcl) | `lib/model.tcl planted` | planted.txt |

Calibration (`cal_set`): forward trims isj (27 C pedestal), eg (85 C
pedestal), vt0 (27 C, 0.2 V), cc (scale of cao, cal; 27 C, 1 V) and the
temperature slopes kvt, kn, kgam (0.3 and 0.5 V at -40 and 85 C, in the
least-squares sense, weight 1 against 4 for the 27 C targets); tied the same
without the pedestal knobs, vt0 on 27 C, 0.5 V.

Sampled points (accuracy.tcl, `points_mode`), mos_tt / cap_typ, per body mode:

| body | 27 C, 2.4 GHz | 27 C, 1 and 6 GHz | -40 C, 2.4 GHz | 85 C, 2.4 GHz | 0 and 55 C, 2.4 GHz (held out) |
|---|---|---|---|---|---|
| forward (small-signal tap) | 0, 0.05, 0.1, 0.2, 0.3, 1.0 V | 0.3 V | 0, 0.3, 0.5 V | 0, 0.3, 0.5 V | 0, 0.3 V |
| tied (large-signal tap, the tied body) | 0, 0.3, 0.5, 1.0 V | 0.3 V | 0, 0.3, 0.5, 1.0 V | 0, 0.3, 0.5, 1.0 V | 0, 0.3 V |

Held out of the fit: forward 0.05, 0.1, 0.3 V at 27 C, 1 and 6 GHz, 0 and
55 C; tied 0.3 V at 27 C, 1 and 6 GHz, 1 V at -40 and 85 C, 0 and 55 C.
The datasheet names the trimmed points under its model table; t_41 prints
the point set of each variant.
Bench: ideal sine source with 50 ohm, pad 10 Mohm || 100 fF, mean of v(out) over
0.9..1 us, ngspice reltol 1e-4 and vntol 1e-9 (spec cond `tran_option`; the
default reltol 1e-3 put the tied tap's 0.3 V output 4.8 dB low at -40 C and
5.3 dB low at 6 GHz, an error of the solver, not of the circuit); the output is
the change against zero RF at the same temperature.  For a pair each tap has
its own 50 ohm source resistance and pad load, and both are compared.

Status (2026-12-16, extracted netlists, sizes of variants/: W 4 um, L 0.5 um,
C1 6x6, C2 2x2; reltol 1e-4, vntol 1e-9): every variant within 0.5 dB at
every sampled point, `make check` gates all of them (docs/models.md):

| variant | worst point | error [dB] | margin [dB] |
|---|---|---|---|
| tap1_fwd | a0_03 | 0.175 | 0.33 |
| tap1_tied | f6_03 | 0.108 | 0.39 |
| pair1_fwd | a0_03_b | 0.178 | 0.32 |
| tap2_fwd | a0_03 | 0.032 | 0.47 |
| tap2_tied | a0_03 | 0.255 | 0.24 |
| tap3_fwd | a27_005 | 0.281 | 0.22 |
| tap3_tied | a0_03 | 0.268 | 0.23 |
| tap4_fwd | am40_05 | 0.317 | 0.18 |
| tap4_tied | a0_03 | 0.203 | 0.30 |
| att9 (|S21|) | s27_6g | 0.0001 | 0.50 |

What closed the multi-stage gap (1.9 dB on tap4_tied before): the inner hold
node of an N-stage tap has C2 = 6.3 fF, but in the extracted cell it carries
21 fF (tap2_tied at 0.2 V: M2's source and M1's drain junctions, M1's
gate-bulk, 2.9 fF of wiring).  The model had only C2 and the couplings,
9.8 fF, so the couplings put about twice the RF onto the inner nodes and the
calibration had to scale them to 0.54 and bend kvt to near 0 mV/K to
compensate, which broke at -40 C.  With cout and clo measured by AC the
untrimmed DC/AC fit alone is within 0.4 dB on tap4_tied (was 7.5 dB), the
coupling scale stays within 0.73..1.21, and a least-squares trim of the
temperature slopes over 0.3 and 0.5 V (instead of an exact Newton solve on
0.5 V alone, which oscillated and left tap3_tied 0.7 dB off its own target)
holds every point.  The same card with cout = clo = 0 misses by 8.2 dB
(tap4_tied, am40_05: the card with `cout=0 clo=0` overrides).

Tried and rejected: trimming kca/n/is on 27 C amplitude points (fitted the
trimmed points, worse elsewhere, or diverged); a linear C(a) (1-2 dB at both
ends of the amplitude range; the cubic C(v) replaced it); the temperature
laws from the DC sweeps alone (tap1_fwd 1.1 dB at -40 C and 85 C).
