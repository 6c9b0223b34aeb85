* dr_harvest4 behavioural model (blocks/tap/model/daisy_tap.va), fitted by blocks/tap/model/fit.tcl
* from pex transistor runs (mos_tt, cap_typ)
* calibration targets: a27_05 a27_1 am40_03 am40_05 a85_03 a85_05 (worst 0.138 dB)
* Committed view: make model VARIANT=harvest4 refits it.
.model dr_harvest4_va1 daisy_tap c1=2.464e-14 ca0=6.23718e-15 ca1=-1.60635e-15 ca2=1.83718e-15 ca3=-1.02482e-15 tca0=1.52393e-18 tca1=-6.35213e-18 tca2=1.49262e-17 tca3=-9.95101e-18 valo=-0.4 vahi=1 kca=1 c2=5.496e-14 cout=4.01702e-15 clo=3.04802e-15 cao=1.2496e-15 cal=1.2496e-15 is=1.9354e-06 vt0=0.272567 n=1.08982 theta=0.00712649 gam=0.123309 gb2=-0.0152319 kvt=-0.000753327 kn=-0.00115381 kgam=0.000150152 xt=0.177193 isj=2.56825e-19 nj=1.01606 eg=1.13625 tnomc=27 crf=9.30978e-15 jlo=0
.model dr_harvest4_vak daisy_tap c1=2.464e-14 ca0=6.23718e-15 ca1=-1.60635e-15 ca2=1.83718e-15 ca3=-1.02482e-15 tca0=1.52393e-18 tca1=-6.35213e-18 tca2=1.49262e-17 tca3=-9.95101e-18 valo=-0.4 vahi=1 kca=1 c2=5.496e-14 cout=4.01702e-15 clo=3.04802e-15 cao=1.2496e-15 cal=1.2496e-15 is=1.9354e-06 vt0=0.272567 n=1.08982 theta=0.00712649 gam=0.123309 gb2=-0.0152319 kvt=-0.000753327 kn=-0.00115381 kgam=0.000150152 xt=0.177193 isj=2.56825e-19 nj=1.01606 eg=1.13625 tnomc=27 crf=0 jlo=1
.subckt dr_harvest4_model rf out gnd
N1_rf rf out_1 gnd gnd gnd dr_harvest4_va1
N2_rf rf out_2 out_1 gnd gnd dr_harvest4_vak
N3_rf rf out_3 out_2 gnd gnd dr_harvest4_vak
N4_rf rf out out_3 gnd gnd dr_harvest4_vak
.ends dr_harvest4_model
