* dr_tap1_fwd behavioural model (blocks/tap/model/daisy_tap.va), fitted by blocks/tap/model/fit.tcl
* from pex transistor runs (mos_tt, cap_typ)
* calibration targets: z27 z85 a27_02 a27_1 am40_03 am40_05 a85_03 a85_05 (worst 0.104 dB)
* Committed view: make model VARIANT=tap1_fwd refits it.
.model dr_tap1_fwd_va1 daisy_tap c1=5.496e-14 ca0=1.61792e-14 ca1=-1.25159e-14 ca2=-6.35012e-15 ca3=1.28424e-14 tca0=8.82189e-18 tca1=4.22381e-17 tca2=-1.685e-16 tca3=1.15431e-16 valo=-0.4 vahi=1 kca=1 c2=6.32e-15 cout=4.91307e-15 clo=0 cao=2.26774e-15 cal=2.26774e-15 is=4.23332e-06 vt0=0.28365 n=1.1638 theta=2.79252e-11 gam=0.127436 gb2=-0.0912576 kvt=-0.000704549 kn=0.00111969 kgam=-0.000318118 xt=0.0646037 isj=2.03532e-19 nj=1.01584 eg=1.14546 tnomc=27 crf=1.85822e-15 jlo=0
.model dr_tap1_fwd_vak daisy_tap c1=5.496e-14 ca0=1.61792e-14 ca1=-1.25159e-14 ca2=-6.35012e-15 ca3=1.28424e-14 tca0=8.82189e-18 tca1=4.22381e-17 tca2=-1.685e-16 tca3=1.15431e-16 valo=-0.4 vahi=1 kca=1 c2=6.32e-15 cout=4.91307e-15 clo=0 cao=2.26774e-15 cal=2.26774e-15 is=4.23332e-06 vt0=0.28365 n=1.1638 theta=2.79252e-11 gam=0.127436 gb2=-0.0912576 kvt=-0.000704549 kn=0.00111969 kgam=-0.000318118 xt=0.0646037 isj=2.03532e-19 nj=1.01584 eg=1.14546 tnomc=27 crf=0 jlo=1
.subckt dr_tap1_fwd_model rf out gnd vbody
N1_rf rf out gnd gnd vbody dr_tap1_fwd_va1
.ends dr_tap1_fwd_model
