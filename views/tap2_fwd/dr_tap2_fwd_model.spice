* dr_tap2_fwd behavioural model (blocks/tap/model/daisy_tap.va), fitted by blocks/tap/model/fit.tcl
* from pex transistor runs (mos_tt, cap_typ)
* calibration targets: z27 z85 a27_02 a27_1 am40_03 am40_05 a85_03 a85_05 (worst 0.014 dB)
* Committed view: make model VARIANT=tap2_fwd refits it.
.model dr_tap2_fwd_va1 daisy_tap c1=5.496e-14 ca0=1.57906e-14 ca1=-6.22759e-15 ca2=-1.60773e-14 ca3=1.72108e-14 tca0=9.97861e-18 tca1=1.83314e-17 tca2=-1.01623e-16 tca3=7.06666e-17 valo=-0.4 vahi=1 kca=1 c2=6.32e-15 cout=4.93666e-15 clo=6.19776e-15 cao=3.32335e-15 cal=3.32335e-15 is=4.05858e-06 vt0=0.266479 n=1.13826 theta=0.000402434 gam=0.143422 gb2=-0.0597422 kvt=-0.000694285 kn=0.000912243 kgam=-3.19992e-05 xt=0.00360606 isj=2.81477e-19 nj=1.01584 eg=1.17235 tnomc=27 crf=1.80931e-15 jlo=0
.model dr_tap2_fwd_vak daisy_tap c1=5.496e-14 ca0=1.57906e-14 ca1=-6.22759e-15 ca2=-1.60773e-14 ca3=1.72108e-14 tca0=9.97861e-18 tca1=1.83314e-17 tca2=-1.01623e-16 tca3=7.06666e-17 valo=-0.4 vahi=1 kca=1 c2=6.32e-15 cout=4.93666e-15 clo=6.19776e-15 cao=3.32335e-15 cal=3.32335e-15 is=4.05858e-06 vt0=0.266479 n=1.13826 theta=0.000402434 gam=0.143422 gb2=-0.0597422 kvt=-0.000694285 kn=0.000912243 kgam=-3.19992e-05 xt=0.00360606 isj=2.81477e-19 nj=1.01584 eg=1.17235 tnomc=27 crf=0 jlo=1
.subckt dr_tap2_fwd_model rf out gnd vbody
N1_rf rf out_1 gnd gnd vbody dr_tap2_fwd_va1
N2_rf rf out out_1 gnd vbody dr_tap2_fwd_vak
.ends dr_tap2_fwd_model
