* dr_tap3_tied behavioural model (blocks/tap/model/daisy_tap.va), fitted by blocks/tap/model/fit.tcl
* from pex transistor runs (mos_tt, cap_typ)
* calibration targets: a27_05 a27_1 am40_03 am40_05 a85_03 a85_05 (worst 0.079 dB)
* Committed view: make model VARIANT=tap3_tied refits it.
.model dr_tap3_tied_va1 daisy_tap c1=5.496e-14 ca0=1.06785e-14 ca1=-3.28699e-15 ca2=3.72886e-15 ca3=-2.08006e-15 tca0=3.07927e-18 tca1=-1.4173e-17 tca2=3.37182e-17 tca3=-2.24184e-17 valo=-0.4 vahi=1 kca=1 c2=6.32e-15 cout=3.98327e-15 clo=4.40897e-15 cao=3.29441e-15 cal=3.29441e-15 is=4.05297e-06 vt0=0.260601 n=1.09536 theta=0.00744461 gam=0.123229 gb2=-0.0169056 kvt=-0.000705971 kn=-0.000645023 kgam=-5.38997e-05 xt=0.105129 isj=4.98074e-19 nj=1.01584 eg=1.13238 tnomc=27 crf=2.77349e-15 jlo=0
.model dr_tap3_tied_vak daisy_tap c1=5.496e-14 ca0=1.06785e-14 ca1=-3.28699e-15 ca2=3.72886e-15 ca3=-2.08006e-15 tca0=3.07927e-18 tca1=-1.4173e-17 tca2=3.37182e-17 tca3=-2.24184e-17 valo=-0.4 vahi=1 kca=1 c2=6.32e-15 cout=3.98327e-15 clo=4.40897e-15 cao=3.29441e-15 cal=3.29441e-15 is=4.05297e-06 vt0=0.260601 n=1.09536 theta=0.00744461 gam=0.123229 gb2=-0.0169056 kvt=-0.000705971 kn=-0.000645023 kgam=-5.38997e-05 xt=0.105129 isj=4.98074e-19 nj=1.01584 eg=1.13238 tnomc=27 crf=0 jlo=1
.subckt dr_tap3_tied_model rf out gnd
N1_rf rf out_1 gnd gnd gnd dr_tap3_tied_va1
N2_rf rf out_2 out_1 gnd gnd dr_tap3_tied_vak
N3_rf rf out out_2 gnd gnd dr_tap3_tied_vak
.ends dr_tap3_tied_model
