* tap_lna.spice -- the circuit under test of the tap benches: a 2.4 GHz
* inductively degenerated cascode LNA (document 000, Fig. 5 and Tables I/II,
* is the model of the experiment: an LNA with a full on-chip input match, a
* tap at its input and one at its output).  A bench fixture: no layout, not
* a signed-off block; only kit models for the transistors (sg13_lv_nmos),
* capacitors (cap_cmim) and the bias resistor (rppd), no ideal gain element.
*
* Pins:  in   RF input (50 ohm port; DC-blocked inside)
*        out  RF output (50 ohm port; DC-blocked inside)
*        vdd  supply (1.2 V nominal)
*        bias reference current input of the bias mirror (the bench feeds
*             0.4 mA from vdd: M1 then draws about 4.7 mA at typical)
*        ground is node 0.
*
* Circuit: Cb (DC block) - Lg - gate of M1; Cex across gate-source sets the
* input Q (Re Zin = gm Ls / (Cgs + Cex) = 50 ohm); Ls degenerates the
* source; M2 is the common-gate cascode (gate on vdd); Ld from vdd resonates
* the drain node, Co (series) transforms the 50 ohm load up, and Rd (rppd,
* about 1.1 kohm, across Ld) sets the drain's own resistance so that the
* output is matched too (S22 below -15 dB): a tuned output left unmatched
* (S22 -5 dB at ss/-40 C without Rd) turns a tap's few tens of fF on the
* output port into a gain change of 0.1 dB, which says more about the LNA
* than about the tap.  Gate bias from the diode-connected mirror Mb through
* Rb (rppd, about 10 kohm).
*
* Inductors.  The kit draws inductor2/inductor3 (KLayout PCells, Magic
* sg13g2::inductor2/3 generators) but ships no ngspice model for them:
* libs.tech/ngspice/models holds none, Magic does not extract them
* (libs.tech/magic/README.md: "inductor (requires additional information
* provided by the device generator)"), and the PCells carry only an
* estimate of L and R at their default size (inductors_code.py: lEstim
* 221.5 pH, rEstim 1.386 ohm for inductor3 w = 2, s = 2.1, two turns;
* 33.3 pH, 0.578 ohm for inductor2).  So ind_tm2 below is the equivalent
* circuit of an octagonal TopMetal2 spiral built from the kit's own figures:
*   L     current-sheet expression of an octagonal spiral (Mohan et al.,
*         JSSC 1999: c1 1.07, c2 2.29, c3 0, c4 0.19); at the PCell
*         default sizes it gives 214 pH (kit 221.5 pH, -3 %) and 35 pH (kit
*         33.3 pH, +6 %).
*   R     TopMetal2 sheet resistance 11 mohm/sq (libs.tech/magic
*         ihp-sg13g2-extract.tech, typical) over the octagon's length,
*         x 1.19 for leads and underpass (kit rEstim 1.386 ohm against
*         1.164 ohm of the bare octagon at the inductor3 default), x the skin
*         factor at f0 of a 3 um strip (TopMetal2 thickness 3 um,
*         libs.tech/klayout/tech/d25/sg13g2_beol.lyd25): rho = 11 mohm x
*         3 um, delta = sqrt(rho / (pi f mu0)) = 1.87 um at 2.4 GHz,
*         k = t / (2 delta (1 - exp(-t / (2 delta)))) = 1.45.  Aluminium's
*         temperature coefficient 3.9e-3 /K (physics, not a kit figure).
*   Cox   TopMetal2 to substrate, 3.233 aF/um^2 and 31.175 aF/um of edge
*         (ihp-sg13g2-extract.tech), half at each end.
*   Substrate loss (eddy currents, substrate resistance) is not modelled:
*   the kit gives no figure for it, so Q is an upper bound and the NF below
*   a lower bound.  Q at 2.4 GHz (ideal L/R/C elements, allowed on a bench):
*     Lg  4 turns, w 8, s 2.1, din 210 um (dout 287 um): 7.22 nH, 7.84 ohm, Q 13.9
*     Ls  1 turn, w 10, din 320 um (dout 340 um):         0.96 nH, 2.08 ohm, Q 6.9
*     Ld  4 turns, w 8, s 2.1, din 195 um (dout 272 um): 6.63 nH, 7.36 ohm, Q 13.6
*   each with Cox 145 / 52 / 137 fF at each end.  The same expressions give
*   214 pH and 2.02 ohm (1.386 ohm x 1.455 skin) at the inductor3 default.
*
* Design figures (hand runs 2026-12-16, no taps, typical): S21 15.1 dB, S11
* -29 dB, S22 -38 dB, NF 1.5 dB, input P1dB -15.1 dBm available; over mos
* tt/ss/ff/sf/fs, cap typ/wcs/bcs, -40..85 C and +-10 % supply S21 14.1..16.3
* dB, S11 below -19.5 dB, S22 below -15 dB, NF 1.0..2.0 dB.  The benches measure them again on every run (tap_tb_loading: S21,
* S11, NF with and without the taps; tap_tb_lna: the P1dB); the datasheets
* quote those runs.

.subckt ind_tm2 p1 p2 nt=2 w=2 s=2.1 din=25.84 f0=2.4e9
* geometry in um; the L, R, Cox expressions are explained above
.param davg = {din + nt*w + (nt-1)*s}
.param dout = {din + 2*nt*w + 2*(nt-1)*s}
.param rho = {(dout-din)/(dout+din)}
.param lval = {1.25664e-6*nt*nt*davg*1e-6*1.07/2*(ln(2.29/rho) + 0.19*rho*rho)}
.param len = {8*0.414214*nt*davg}
.param delta = {sqrt(0.011*3e-6/(3.14159*f0*1.25664e-6))*1e6}
.param kskin = {3/(2*delta*(1-exp(-3/(2*delta))))}
.param rac = {0.011*len/w*1.19*kskin}
.param cox = {(3.233e-18*len*w + 31.175e-18*2*len)/2}
L1 p1 m {lval}
R1 m p2 {rac} tc1=3.9e-3
C1 p1 0 {cox}
C2 p2 0 {cox}
.ends ind_tm2

.subckt tap_lna in out vdd bias
XCb in g1 cap_cmim w=30e-6 l=30e-6 m=3
XLg g1 g ind_tm2 nt=4 w=8 s=2.1 din=210
XRb bias g 0 rppd w=0.5e-6 l=20e-6 b=0 m=1
XMb bias bias 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XCex g s cap_cmim w=15e-6 l=15e-6 m=1
XM1 d1 g s 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=32
XLs s 0 ind_tm2 nt=1 w=10 s=2.1 din=320
XM2 d2 vdd d1 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=32
XLd vdd d2 ind_tm2 nt=4 w=8 s=2.1 din=195
XRd vdd d2 0 rppd w=2e-6 l=8e-6 b=0 m=1
XCo d2 out cap_cmim w=17e-6 l=17e-6 m=1
.ends tap_lna
