* dr_tap4_fwd behavioural model (blocks/tap/model/daisy_tap.va), fitted by blocks/tap/model/fit.tcl
* from pex transistor runs (mos_tt, cap_typ)
* calibration targets: z27 z85 a27_02 a27_1 am40_03 am40_05 a85_03 a85_05 (worst 0.321 dB)
* Committed view: make model VARIANT=tap4_fwd refits it.
.model dr_tap4_fwd_va1 daisy_tap c1=5.496e-14 ca0=1.57801e-14 ca1=-6.15519e-15 ca2=-1.61781e-14 ca3=1.72505e-14 tca0=1.05208e-17 tca1=1.70552e-17 tca2=-1.01588e-16 tca3=7.13301e-17 valo=-0.4 vahi=1 kca=1 c2=6.32e-15 cout=4.94974e-15 clo=6.22074e-15 cao=3.77258e-15 cal=3.77258e-15 is=3.80431e-06 vt0=0.248865 n=1.10601 theta=5.7934e-11 gam=0.142027 gb2=-0.0295538 kvt=-0.000712315 kn=-0.00182196 kgam=0.000212789 xt=0.0106117 isj=3.25616e-19 nj=1.01584 eg=1.14343 tnomc=27 crf=1.45257e-15 jlo=0
.model dr_tap4_fwd_vak daisy_tap c1=5.496e-14 ca0=1.57801e-14 ca1=-6.15519e-15 ca2=-1.61781e-14 ca3=1.72505e-14 tca0=1.05208e-17 tca1=1.70552e-17 tca2=-1.01588e-16 tca3=7.13301e-17 valo=-0.4 vahi=1 kca=1 c2=6.32e-15 cout=4.94974e-15 clo=6.22074e-15 cao=3.77258e-15 cal=3.77258e-15 is=3.80431e-06 vt0=0.248865 n=1.10601 theta=5.7934e-11 gam=0.142027 gb2=-0.0295538 kvt=-0.000712315 kn=-0.00182196 kgam=0.000212789 xt=0.0106117 isj=3.25616e-19 nj=1.01584 eg=1.14343 tnomc=27 crf=0 jlo=1
.subckt dr_tap4_fwd_model rf out gnd vbody
N1_rf rf out_1 gnd gnd vbody dr_tap4_fwd_va1
N2_rf rf out_2 out_1 gnd vbody dr_tap4_fwd_vak
N3_rf rf out_3 out_2 gnd vbody dr_tap4_fwd_vak
N4_rf rf out out_3 gnd vbody dr_tap4_fwd_vak
.ends dr_tap4_fwd_model
