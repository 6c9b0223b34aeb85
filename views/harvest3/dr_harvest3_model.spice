* dr_harvest3 behavioural model (blocks/tap/model/daisy_tap.va), fitted by blocks/tap/model/fit.tcl
* from pex transistor runs (mos_tt, cap_typ)
* calibration targets: a27_05 a27_1 am40_03 am40_05 a85_03 a85_05 (worst 0.106 dB)
* Committed view: make model VARIANT=harvest3 refits it.
.model dr_harvest3_va1 daisy_tap c1=2.464e-14 ca0=6.18464e-15 ca1=-1.62433e-15 ca2=1.87013e-15 ca3=-1.04554e-15 tca0=1.51104e-18 tca1=-6.75255e-18 tca2=1.63738e-17 tca3=-1.10285e-17 valo=-0.4 vahi=1 kca=1 c2=5.496e-14 cout=4.01148e-15 clo=4.33058e-15 cao=1.15954e-15 cal=1.15954e-15 is=1.99239e-06 vt0=0.272775 n=1.09707 theta=0.00787915 gam=0.127143 gb2=-0.0177149 kvt=-0.000747478 kn=-0.00122823 kgam=6.41577e-05 xt=0.178109 isj=2.56825e-19 nj=1.01606 eg=1.13625 tnomc=27 crf=6.57426e-15 jlo=0
.model dr_harvest3_vak daisy_tap c1=2.464e-14 ca0=6.18464e-15 ca1=-1.62433e-15 ca2=1.87013e-15 ca3=-1.04554e-15 tca0=1.51104e-18 tca1=-6.75255e-18 tca2=1.63738e-17 tca3=-1.10285e-17 valo=-0.4 vahi=1 kca=1 c2=5.496e-14 cout=4.01148e-15 clo=4.33058e-15 cao=1.15954e-15 cal=1.15954e-15 is=1.99239e-06 vt0=0.272775 n=1.09707 theta=0.00787915 gam=0.127143 gb2=-0.0177149 kvt=-0.000747478 kn=-0.00122823 kgam=6.41577e-05 xt=0.178109 isj=2.56825e-19 nj=1.01606 eg=1.13625 tnomc=27 crf=0 jlo=1
.subckt dr_harvest3_model rf out gnd
N1_rf rf out_1 gnd gnd gnd dr_harvest3_va1
N2_rf rf out_2 out_1 gnd gnd dr_harvest3_vak
N3_rf rf out out_2 gnd gnd dr_harvest3_vak
.ends dr_harvest3_model
