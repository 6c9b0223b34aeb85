* dr_tap4_tied behavioural model (blocks/tap/model/daisy_tap.va), fitted by blocks/tap/model/fit.tcl
* from pex transistor runs (mos_tt, cap_typ)
* calibration targets: a27_05 a27_1 am40_03 am40_05 a85_03 a85_05 (worst 0.103 dB)
* Committed view: make model VARIANT=tap4_tied refits it.
.model dr_tap4_tied_va1 daisy_tap c1=5.496e-14 ca0=1.068e-14 ca1=-3.26022e-15 ca2=3.66554e-15 ca3=-2.03611e-15 tca0=3.10606e-18 tca1=-1.33914e-17 tca2=3.08427e-17 tca3=-2.02721e-17 valo=-0.4 vahi=1 kca=1 c2=6.32e-15 cout=3.98707e-15 clo=4.41167e-15 cao=3.41363e-15 cal=3.41363e-15 is=3.95528e-06 vt0=0.257632 n=1.08835 theta=0.00704782 gam=0.119533 gb2=-0.0145644 kvt=-0.000696392 kn=-0.00054238 kgam=-2.92162e-05 xt=0.111644 isj=4.98074e-19 nj=1.01584 eg=1.13238 tnomc=27 crf=2.9753e-15 jlo=0
.model dr_tap4_tied_vak daisy_tap c1=5.496e-14 ca0=1.068e-14 ca1=-3.26022e-15 ca2=3.66554e-15 ca3=-2.03611e-15 tca0=3.10606e-18 tca1=-1.33914e-17 tca2=3.08427e-17 tca3=-2.02721e-17 valo=-0.4 vahi=1 kca=1 c2=6.32e-15 cout=3.98707e-15 clo=4.41167e-15 cao=3.41363e-15 cal=3.41363e-15 is=3.95528e-06 vt0=0.257632 n=1.08835 theta=0.00704782 gam=0.119533 gb2=-0.0145644 kvt=-0.000696392 kn=-0.00054238 kgam=-2.92162e-05 xt=0.111644 isj=4.98074e-19 nj=1.01584 eg=1.13238 tnomc=27 crf=0 jlo=1
.subckt dr_tap4_tied_model rf out gnd
N1_rf rf out_1 gnd gnd gnd dr_tap4_tied_va1
N2_rf rf out_2 out_1 gnd gnd dr_tap4_tied_vak
N3_rf rf out_3 out_2 gnd gnd dr_tap4_tied_vak
N4_rf rf out out_3 gnd gnd dr_tap4_tied_vak
.ends dr_tap4_tied_model
