* dr_tap2_tied behavioural model (blocks/tap/model/daisy_tap.va), fitted by blocks/tap/model/fit.tcl
* from pex transistor runs (mos_tt, cap_typ)
* calibration targets: a27_05 a27_1 am40_03 am40_05 a85_03 a85_05 (worst 0.038 dB)
* Committed view: make model VARIANT=tap2_tied refits it.
.model dr_tap2_tied_va1 daisy_tap c1=5.496e-14 ca0=1.06662e-14 ca1=-3.44488e-15 ca2=4.32507e-15 ca3=-2.53291e-15 tca0=2.87621e-18 tca1=-1.83196e-17 tca2=4.96579e-17 tca3=-3.44202e-17 valo=-0.4 vahi=1 kca=1 c2=6.32e-15 cout=3.97677e-15 clo=4.39307e-15 cao=3.08927e-15 cal=3.08927e-15 is=4.21108e-06 vt0=0.265199 n=1.10783 theta=0.00793063 gam=0.129821 gb2=-0.0225075 kvt=-0.000693323 kn=-0.00044667 kgam=-8.33774e-05 xt=0.102069 isj=4.98074e-19 nj=1.01584 eg=1.13238 tnomc=27 crf=2.51021e-15 jlo=0
.model dr_tap2_tied_vak daisy_tap c1=5.496e-14 ca0=1.06662e-14 ca1=-3.44488e-15 ca2=4.32507e-15 ca3=-2.53291e-15 tca0=2.87621e-18 tca1=-1.83196e-17 tca2=4.96579e-17 tca3=-3.44202e-17 valo=-0.4 vahi=1 kca=1 c2=6.32e-15 cout=3.97677e-15 clo=4.39307e-15 cao=3.08927e-15 cal=3.08927e-15 is=4.21108e-06 vt0=0.265199 n=1.10783 theta=0.00793063 gam=0.129821 gb2=-0.0225075 kvt=-0.000693323 kn=-0.00044667 kgam=-8.33774e-05 xt=0.102069 isj=4.98074e-19 nj=1.01584 eg=1.13238 tnomc=27 crf=0 jlo=1
.subckt dr_tap2_tied_model rf out gnd
N1_rf rf out_1 gnd gnd gnd dr_tap2_tied_va1
N2_rf rf out out_1 gnd gnd dr_tap2_tied_vak
.ends dr_tap2_tied_model
