// daisy_rfsw.va -- behavioural model of the DaisyRectifier series-shunt RF
// switch (kind rfsw, sg13_hv_nmos) for fast system simulation.
// Pins: p1 p2 ctl ctlb gnd (the cell's pins, in its order).
//
//   series p1 -> p2    g = son / ron(T) + (1 - son) * goff,  coff in parallel
//   shunt  p2 -> gnd   g = shn / rsh(T) + (1 - shn) * goff
//   cp1 p1 -> gnd, cp2 p2 -> gnd   (junctions, off device, wiring; linear)
//   son = logistic((V(ctl, gnd) - vth) / vs), shn likewise on ctlb
//   r(T) = r * (1 + tc * (T - tnom))
// The gates sit behind large resistors: the model's control pins draw no
// current and switch without delay (the datasheet gives the switching time).
// Parameters are fitted per variant by model/fit.tcl (build/<v>/model/).
`include "constants.vams"
`include "disciplines.vams"

module daisy_rfsw(p1, p2, ctl, ctlb, gnd);
    inout p1, p2, ctl, ctlb, gnd;
    electrical p1, p2, ctl, ctlb, gnd;

    parameter real ron   = 10.0   from (0:inf);   // ohm, series device on, tnomc
    parameter real rsh   = 5.0    from (0:inf);   // ohm, shunt device on, tnomc
    parameter real tcon  = 0;                     // 1/K
    parameter real tcsh  = 0;                     // 1/K
    parameter real coff  = 50e-15 from [0:inf);   // F, p1 - p2
    parameter real cp1   = 0      from [0:inf);   // F, p1 - gnd
    parameter real cp2   = 0      from [0:inf);   // F, p2 - gnd
    parameter real goff  = 1e-9   from [0:inf);   // S, off device
    parameter real vth   = 1.5;                   // V, control threshold
    parameter real vs    = 0.1    from (0:inf);   // V, control steepness
    parameter real tnomc = 27;                    // C

    real dt, son, shn, gs, gh;

    analog begin
        dt  = $temperature - (tnomc + `P_CELSIUS0);
        son = 1.0 / (1.0 + exp(-(V(ctl, gnd) - vth) / vs));
        shn = 1.0 / (1.0 + exp(-(V(ctlb, gnd) - vth) / vs));
        gs  = son / (ron * max(1e-3, 1 + tcon * dt)) + (1 - son) * goff;
        gh  = shn / (rsh * max(1e-3, 1 + tcsh * dt)) + (1 - shn) * goff;
        I(p1, p2)  <+ gs * V(p1, p2) + coff * ddt(V(p1, p2));
        I(p2, gnd) <+ gh * V(p2, gnd);
        I(p1, gnd) <+ cp1 * ddt(V(p1, gnd));
        I(p2, gnd) <+ cp2 * ddt(V(p2, gnd));
    end
endmodule
