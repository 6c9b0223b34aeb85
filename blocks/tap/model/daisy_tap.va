// daisy_tap.va -- behavioural model of one stage of a DaisyRectifier tap
// (charge-pump voltage doubler) for fast system simulation.
// Ports: rf out lo gnd vbody.  lo is the clamp diode's reference: gnd for
// stage 1, the previous stage's out for stage k > 1 (the wrapper subcircuit
// dr_<v>_model of fit.tcl (modelcard) chains N stages and, for a pair, two taps,
// with the cell's own pins; tied variants connect vbody to gnd there).
//
// Elements, each a fitted compact law rather than a transistor model:
//   c1      coupling cap rf -> a                  (linear)
//   C(v)    capacitance of node a to gnd, cubic in V(a) (junctions, gates,
//           wiring; falls as the RF swings node a up), coefficients linear in T
//   crf     extra capacitance rf -> gnd           (bottom plate, wiring)
//   c2      hold cap out -> gnd
//   cout    rest of the out node to gnd (M2 source junction, gate-bulk, wiring)
//   clo     rest of the lo node to gnd for stage k > 1 (M1 drain junction,
//           gate-bulk); with c2 they set how far the RF couples onto an
//           inner hold node
//   cao, cal gate-source coupling of M2 (a -> out) and M1 (lo -> a): with
//           the small hold cap of an inner stage they carry the RF onto
//           the stage outputs (and C(v) holds the rest of node a's C)
//   M1 (d = g = lo, s = a), M2 (d = g = a, s = out): diode-connected
//           channels, EKV law, source-referenced:
//             vov = (vds - vt0 - gam*vsb - gb2*vsb^2)/n, ff = softplus(vov/(2 vt)),
//             fr = softplus((vov - vds)/(2 vt)), I = is*(ff^2 - fr^2)/(1 + theta*ff)
//           so the cell is square law at small RF and linear at large RF,
//           and its output resistance (settling) follows from the same law.
//   Dj      body -> n+ junctions (M1 source a, M2 drain a, M2 source out,
//           and M1 drain on lo when jlo = 1: stage k > 1, and stage 1 of a
//           current-fed body, whose bias that junction on gnd shares):
//           the forward-body-bias pedestal and its temperature dependence,
//             ij = isj*(T/T0)^3*exp(eg/(k)*(1/T0 - 1/T))*(exp(v/(nj vt)) - 1)
//   Temperature: vt0(T) = vt0 + kvt*(T - T0); n(T) = n + kn*(T - T0);
//                gam(T) = gam + kgam*(T - T0) (the body-effect slope grows as
//                the Fermi potential falls with T); is(T) = is*(T/T0)^xt.
// Parameters are fitted per variant by fit.tcl through lib/model.tcl (build/<v>/model/).
`include "constants.vams"
`include "disciplines.vams"

module daisy_tap(rf, out, lo, gnd, vbody);
    inout rf, out, lo, gnd, vbody;
    electrical rf, out, lo, gnd, vbody, a;

    parameter real c1    = 24e-15  from (0:inf);   // F
    parameter real ca0   = 5e-15;                  // F, node a: C(v) = ca0 + ca1 v + ca2 v^2 + ca3 v^3
    parameter real ca1   = 0;                      // F/V    v = V(a, gnd), clamped to valo..vahi
    parameter real ca2   = 0;                      // F/V^2
    parameter real ca3   = 0;                      // F/V^3
    parameter real tca0  = 0;                      // F/K, temperature slope of ca0
    parameter real tca1  = 0;                      // F/V/K
    parameter real tca2  = 0;                      // F/V^2/K
    parameter real tca3  = 0;                      // F/V^3/K
    parameter real valo  = -0.4;                   // V
    parameter real vahi  = 1.0;                    // V
    parameter real kca   = 1       from (0:inf);   // calibration factor on C(v)
    parameter real crf   = 0       from [0:inf);   // F
    parameter real c2    = 54e-15  from (0:inf);   // F
    parameter real cout  = 0       from [0:inf);   // F
    parameter real clo   = 0       from [0:inf);   // F
    parameter real cao   = 0       from [0:inf);   // F, a -> out
    parameter real cal   = 0       from [0:inf);   // F, lo -> a
    parameter real is    = 1e-6    from (0:inf);   // A, specific current
    parameter real vt0   = 0.4;                    // V at tnom
    parameter real n     = 1.3     from [1:5];
    parameter real theta = 0       from [0:inf);
    parameter real gam   = 0.2     from [-1:2];    // body effect: vth = vt0 + gam*vsb + gb2*vsb^2
    parameter real gb2   = 0       from [-1:1];    // 1/V (upper stages sit far above the body)
    parameter real kvt   = -0.7e-3;                // V/K
    parameter real kn    = 0;                      // 1/K
    parameter real kgam  = 0;                      // 1/K, temperature slope of gam
    parameter real xt    = 0.5;
    parameter real isj   = 1e-17   from [0:inf);   // A per junction at tnom
    parameter real nj    = 1.0     from [0.5:3];
    parameter real eg    = 1.12    from [0.1:3];   // eV, effective
    parameter real tnomc = 27;                     // C
    parameter integer jlo = 0  from [0:1];         // M1 drain junction on lo (stage k > 1)

    real t, t0, vt, vth, nt, gamt, iss, isjt, va, vc, qa, k0, k1, k2, k3;

    // EKV channel current of a diode-connected device (d = g), source-referenced
    // with a linear body effect; vd, vs are bulk-referenced
    analog function real chan;
        input vd, vs, vth, nn, iss, vt, th, gm, gm2;
        real vd, vs, vth, nn, iss, vt, th, gm, gm2, vds, vov, ff, fr;
        begin
            vds = vd - vs;
            vov = (vds - vth - gm * vs - gm2 * vs * vs) / nn;
            ff = vov / (2 * vt);
            fr = (vov - vds) / (2 * vt);
            ff = ff > 40 ? ff : ln(1 + exp(ff));     // softplus, overflow-safe
            fr = fr > 40 ? fr : ln(1 + exp(fr));
            chan = iss * (ff * ff - fr * fr) / (1 + th * ff);
        end
    endfunction

    analog begin
        t    = $temperature;
        t0   = tnomc + `P_CELSIUS0;
        vt   = `P_K * t / `P_Q;
        vth  = vt0 + kvt * (t - t0);
        nt   = max(1.0, n + kn * (t - t0));
        gamt = gam + kgam * (t - t0);
        iss  = is * pow(t / t0, xt);
        isjt = isj * pow(t / t0, 3) * exp(eg * `P_Q / `P_K * (1 / t0 - 1 / t));

        I(rf, a)    <+ c1 * ddt(V(rf, a));
        k0 = ca0 + tca0 * (t - t0);
        k1 = ca1 + tca1 * (t - t0);
        k2 = ca2 + tca2 * (t - t0);
        k3 = ca3 + tca3 * (t - t0);
        va = V(a, gnd);
        vc = min(max(va, valo), vahi);
        qa = kca * (k0 * vc + k1 * vc * vc / 2 + k2 * vc * vc * vc / 3 + k3 * vc * vc * vc * vc / 4
             + (k0 + k1 * vc + k2 * vc * vc + k3 * vc * vc * vc) * (va - vc));
        I(a, gnd)   <+ ddt(qa);
        I(rf, gnd)  <+ crf * ddt(V(rf, gnd));
        I(out, gnd) <+ (c2 + cout) * ddt(V(out, gnd));
        I(lo, gnd)  <+ clo * ddt(V(lo, gnd));
        I(a, out)   <+ cao * ddt(V(a, out));
        I(lo, a)    <+ cal * ddt(V(lo, a));
        // M1: d=g=lo, s=a, bulk vbody ; M2: d=g=a, s=out, bulk vbody
        I(lo, a)    <+ chan(V(lo, vbody), V(a, vbody), vth, nt, iss, vt, theta, gamt, gb2);
        I(a, out)   <+ chan(V(a, vbody), V(out, vbody), vth, nt, iss, vt, theta, gamt, gb2);
        // body junctions (M1 drain of stage 1 sits on gnd: shorted by the body
        // tie or carried by a bias voltage source, but a share of a bias
        // current: jlo = 1 there too)
        I(vbody, a)   <+ 2 * isjt * (limexp(V(vbody, a) / (nj * vt)) - 1);
        I(vbody, out) <+ isjt * (limexp(V(vbody, out) / (nj * vt)) - 1);
        I(vbody, lo)  <+ jlo * isjt * (limexp(V(vbody, lo) / (nj * vt)) - 1);
    end
endmodule
