// daisy_att.va -- behavioural model of the DaisyRectifier T attenuator pad
// (variant att9, rppd resistors) for fast system simulation.
// Pins: p1 p2 gnd (the cell's pins, in its order).
//
//   r1   p1 -> t        r(T) = r1 * (1 + tcr1 * (T - tnom))
//   r2   t  -> p2       r(T) = r2 * (1 + tcr2 * (T - tnom))
//   r3   t  -> gnd      r(T) = r3 * (1 + tcr3 * (T - tnom))
//   cp1  p1 -> gnd, ct t -> gnd, cp2 p2 -> gnd   (rppd body and wiring, linear)
// Parameters are fitted per variant by model/att_fit.tcl (build/<v>/model/)
// from DC runs at -40/27/85 C and an AC run of the extracted netlist.
`include "constants.vams"
`include "disciplines.vams"

module daisy_att(p1, p2, gnd);
    inout p1, p2, gnd;
    electrical p1, p2, gnd, t;

    parameter real r1    = 23.8    from (0:inf);   // ohm at tnomc
    parameter real r2    = 23.8    from (0:inf);   // ohm at tnomc
    parameter real r3    = 40.6    from (0:inf);   // ohm at tnomc
    parameter real tcr1  = 0;                      // 1/K
    parameter real tcr2  = 0;                      // 1/K
    parameter real tcr3  = 0;                      // 1/K
    parameter real cp1   = 0       from [0:inf);   // F
    parameter real ct    = 0       from [0:inf);   // F
    parameter real cp2   = 0       from [0:inf);   // F
    parameter real tnomc = 27;                     // C

    real dt, g1, g2, g3;

    analog begin
        dt = $temperature - (tnomc + `P_CELSIUS0);
        g1 = 1.0 / (r1 * max(1e-3, 1 + tcr1 * dt));
        g2 = 1.0 / (r2 * max(1e-3, 1 + tcr2 * dt));
        g3 = 1.0 / (r3 * max(1e-3, 1 + tcr3 * dt));
        I(p1, t)   <+ g1 * V(p1, t);
        I(t, p2)   <+ g2 * V(t, p2);
        I(t, gnd)  <+ g3 * V(t, gnd);
        I(p1, gnd) <+ cp1 * ddt(V(p1, gnd));
        I(t, gnd)  <+ ct * ddt(V(t, gnd));
        I(p2, gnd) <+ cp2 * ddt(V(p2, gnd));
    end
endmodule
