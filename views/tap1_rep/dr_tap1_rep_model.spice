* dr_tap1_rep behavioural model (blocks/tap/model/daisy_tap.va), fitted by blocks/tap/model/fit.tcl
* from pex transistor runs (mos_tt, cap_typ)
* calibration targets: z27 z85 a27_02 a27_1 am40_03 am40_05 a85_03 a85_05 (worst 0.299 dB)
* Committed view: make model VARIANT=tap1_rep refits it.
.model dr_tap1_rep_va1 daisy_tap c1=5.496e-14 ca0=1.61792e-14 ca1=-1.25159e-14 ca2=-6.35022e-15 ca3=1.28425e-14 tca0=8.82217e-18 tca1=4.22378e-17 tca2=-1.68503e-16 tca3=1.15433e-16 valo=-0.4 vahi=1 kca=1 c2=6.32e-15 cout=4.94387e-15 clo=0 cao=3.9754e-15 cal=3.9754e-15 is=4.23332e-06 vt0=0.245773 n=1.1638 theta=2.79252e-11 gam=0.127436 gb2=-0.0912576 kvt=-0.000636119 kn=-0.000784315 kgam=0.000513009 xt=0.0646037 isj=1.78364e-18 nj=1.01584 eg=1.19113 tnomc=27 crf=1.30845e-16 jlo=1
.model dr_tap1_rep_vak daisy_tap c1=5.496e-14 ca0=1.61792e-14 ca1=-1.25159e-14 ca2=-6.35022e-15 ca3=1.28425e-14 tca0=8.82217e-18 tca1=4.22378e-17 tca2=-1.68503e-16 tca3=1.15433e-16 valo=-0.4 vahi=1 kca=1 c2=6.32e-15 cout=4.94387e-15 clo=0 cao=3.9754e-15 cal=3.9754e-15 is=4.23332e-06 vt0=0.245773 n=1.1638 theta=2.79252e-11 gam=0.127436 gb2=-0.0912576 kvt=-0.000636119 kn=-0.000784315 kgam=0.000513009 xt=0.0646037 isj=1.78364e-18 nj=1.01584 eg=1.19113 tnomc=27 crf=0 jlo=1
.subckt dr_tap1_rep_model rf out out_ref gnd vbody vbody_ref
N1_out rf out gnd gnd vbody dr_tap1_rep_va1
N1_out_ref gnd out_ref gnd gnd vbody_ref dr_tap1_rep_va1
.ends dr_tap1_rep_model
