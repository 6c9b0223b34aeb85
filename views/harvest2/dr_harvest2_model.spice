* dr_harvest2 behavioural model (blocks/tap/model/daisy_tap.va), fitted by blocks/tap/model/fit.tcl
* from pex transistor runs (mos_tt, cap_typ)
* calibration targets: a27_05 a27_1 am40_03 am40_05 a85_03 a85_05 (worst 0.055 dB)
* Committed view: make model VARIANT=harvest2 refits it.
.model dr_harvest2_va1 daisy_tap c1=2.464e-14 ca0=6.23005e-15 ca1=-1.70849e-15 ca2=2.16517e-15 ca3=-1.26604e-15 tca0=1.39773e-18 tca1=-8.90643e-18 tca2=2.4694e-17 tca3=-1.73069e-17 valo=-0.4 vahi=1 kca=1 c2=5.496e-14 cout=4.01192e-15 clo=3.04982e-15 cao=1.29174e-15 cal=1.29174e-15 is=2.08509e-06 vt0=0.276397 n=1.11046 theta=0.00877959 gam=0.133236 gb2=-0.0230613 kvt=-0.000706858 kn=-0.000430244 kgam=-9.55833e-05 xt=0.166488 isj=2.56825e-19 nj=1.01606 eg=1.13625 tnomc=27 crf=4.74989e-15 jlo=0
.model dr_harvest2_vak daisy_tap c1=2.464e-14 ca0=6.23005e-15 ca1=-1.70849e-15 ca2=2.16517e-15 ca3=-1.26604e-15 tca0=1.39773e-18 tca1=-8.90643e-18 tca2=2.4694e-17 tca3=-1.73069e-17 valo=-0.4 vahi=1 kca=1 c2=5.496e-14 cout=4.01192e-15 clo=3.04982e-15 cao=1.29174e-15 cal=1.29174e-15 is=2.08509e-06 vt0=0.276397 n=1.11046 theta=0.00877959 gam=0.133236 gb2=-0.0230613 kvt=-0.000706858 kn=-0.000430244 kgam=-9.55833e-05 xt=0.166488 isj=2.56825e-19 nj=1.01606 eg=1.13625 tnomc=27 crf=0 jlo=1
.subckt dr_harvest2_model rf out gnd
N1_rf rf out_1 gnd gnd gnd dr_harvest2_va1
N2_rf rf out out_1 gnd gnd dr_harvest2_vak
.ends dr_harvest2_model
