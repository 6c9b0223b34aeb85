* tap_refstage.spice -- transistor-level 50-ohm reference stage for the tap
* benches (tap_tb_loading, tap_tb_gain).  sg13g2 devices only: common-source
* sg13_lv_nmos, rppd drain load (sets the ~50 ohm output), rppd 50 ohm input
* termination to the gate bias.  Bias and supply come from the bench.
*   in   : RF input (terminated in ~50 ohm to vbias)
*   out  : RF output (drain), ~50 ohm at 2.4 GHz
*   vdd  : supply;  vbias : gate bias;  gnd : ground
.subckt tap_refstage in out vdd vbias gnd
XRt in vbias gnd rppd w=10e-6 l=1.8e-6 b=0 m=1
XM1 out in gnd gnd sg13_lv_nmos w=10u l=0.13u ng=8 m=4
XRd vdd out gnd rppd w=10e-6 l=1.8e-6 b=0 m=1
.ends tap_refstage
