* dr_harvest1 behavioural model (blocks/tap/model/daisy_tap.va), fitted by blocks/tap/model/fit.tcl
* from pex transistor runs (mos_tt, cap_typ)
* calibration targets: a27_05 a27_1 am40_03 am40_05 a85_03 a85_05 (worst 0.057 dB)
* Committed view: make model VARIANT=harvest1 refits it.
.model dr_harvest1_va1 daisy_tap c1=2.464e-14 ca0=5.80806e-15 ca1=-5.07252e-15 ca2=1.29689e-14 ca3=-8.94831e-15 tca0=3.8419e-18 tca1=-1.39575e-17 tca2=1.31958e-17 tca3=-2.14594e-18 valo=-0.4 vahi=1 kca=1 c2=5.496e-14 cout=4.0089e-15 clo=0 cao=1.15723e-15 cal=1.15723e-15 is=2.14168e-06 vt0=0.279013 n=1.12103 theta=0.00880403 gam=0.138131 gb2=-0.0298309 kvt=-0.000702677 kn=-0.000344638 kgam=-0.000200692 xt=0.162251 isj=2.56825e-19 nj=1.01606 eg=1.13625 tnomc=27 crf=2.05407e-15 jlo=0
.model dr_harvest1_vak daisy_tap c1=2.464e-14 ca0=5.80806e-15 ca1=-5.07252e-15 ca2=1.29689e-14 ca3=-8.94831e-15 tca0=3.8419e-18 tca1=-1.39575e-17 tca2=1.31958e-17 tca3=-2.14594e-18 valo=-0.4 vahi=1 kca=1 c2=5.496e-14 cout=4.0089e-15 clo=0 cao=1.15723e-15 cal=1.15723e-15 is=2.14168e-06 vt0=0.279013 n=1.12103 theta=0.00880403 gam=0.138131 gb2=-0.0298309 kvt=-0.000702677 kn=-0.000344638 kgam=-0.000200692 xt=0.162251 isj=2.56825e-19 nj=1.01606 eg=1.13625 tnomc=27 crf=0 jlo=1
.subckt dr_harvest1_model rf out gnd
N1_rf rf out gnd gnd gnd dr_harvest1_va1
.ends dr_harvest1_model
