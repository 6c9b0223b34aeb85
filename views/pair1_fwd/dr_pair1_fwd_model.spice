* dr_pair1_fwd behavioural model (blocks/tap/model/daisy_tap.va), fitted by blocks/tap/model/fit.tcl
* from pex transistor runs (mos_tt, cap_typ)
* calibration targets: z27 z85 a27_02 a27_1 am40_03 am40_05 a85_03 a85_05 (worst 0.104 dB)
* Committed view: make model VARIANT=pair1_fwd refits it.
.model dr_pair1_fwd_va1 daisy_tap c1=5.496e-14 ca0=1.61847e-14 ca1=-1.25159e-14 ca2=-6.35022e-15 ca3=1.28425e-14 tca0=8.82186e-18 tca1=4.22381e-17 tca2=-1.68501e-16 tca3=1.15431e-16 valo=-0.4 vahi=1 kca=1 c2=6.32e-15 cout=4.95307e-15 clo=0 cao=2.27349e-15 cal=2.27349e-15 is=4.23332e-06 vt0=0.283659 n=1.1638 theta=2.79252e-11 gam=0.127436 gb2=-0.0912576 kvt=-0.000704681 kn=0.00112027 kgam=-0.000318424 xt=0.0646037 isj=2.03495e-19 nj=1.01584 eg=1.14546 tnomc=27 crf=1.84845e-15 jlo=0
.model dr_pair1_fwd_vak daisy_tap c1=5.496e-14 ca0=1.61847e-14 ca1=-1.25159e-14 ca2=-6.35022e-15 ca3=1.28425e-14 tca0=8.82186e-18 tca1=4.22381e-17 tca2=-1.68501e-16 tca3=1.15431e-16 valo=-0.4 vahi=1 kca=1 c2=6.32e-15 cout=4.95307e-15 clo=0 cao=2.27349e-15 cal=2.27349e-15 is=4.23332e-06 vt0=0.283659 n=1.1638 theta=2.79252e-11 gam=0.127436 gb2=-0.0912576 kvt=-0.000704681 kn=0.00112027 kgam=-0.000318424 xt=0.0646037 isj=2.03495e-19 nj=1.01584 eg=1.14546 tnomc=27 crf=0 jlo=1
.subckt dr_pair1_fwd_model rf_a out_a rf_b out_b gnd vbody
N1_rf_a rf_a out_a gnd gnd vbody dr_pair1_fwd_va1
N1_rf_b rf_b out_b gnd gnd vbody dr_pair1_fwd_va1
.ends dr_pair1_fwd_model
