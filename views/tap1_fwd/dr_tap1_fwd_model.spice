* dr_tap1_fwd behavioural model (blocks/tap/model/daisy_tap.va), fitted by blocks/tap/model/fit.tcl
* from pex transistor runs (mos_tt, cap_typ)
* calibration targets: z27 z85 a27_02 a27_1 am40_03 am40_05 a85_03 a85_05 (worst 0.299 dB)
* Committed view: make model VARIANT=tap1_fwd refits it.
.model dr_tap1_fwd_va1 daisy_tap c1=5.496e-14 ca0=1.61792e-14 ca1=-1.25159e-14 ca2=-6.35012e-15 ca3=1.28424e-14 tca0=8.82189e-18 tca1=4.22381e-17 tca2=-1.685e-16 tca3=1.15431e-16 valo=-0.4 vahi=1 kca=1 c2=6.32e-15 cout=4.91307e-15 clo=0 cao=3.97542e-15 cal=3.97542e-15 is=4.23332e-06 vt0=0.245618 n=1.1638 theta=2.79252e-11 gam=0.127436 gb2=-0.0912576 kvt=-0.000636587 kn=-0.00078404 kgam=0.000513671 xt=0.0646037 isj=1.82942e-18 nj=1.01584 eg=1.19141 tnomc=27 crf=1.34537e-16 jlo=1
.model dr_tap1_fwd_vak daisy_tap c1=5.496e-14 ca0=1.61792e-14 ca1=-1.25159e-14 ca2=-6.35012e-15 ca3=1.28424e-14 tca0=8.82189e-18 tca1=4.22381e-17 tca2=-1.685e-16 tca3=1.15431e-16 valo=-0.4 vahi=1 kca=1 c2=6.32e-15 cout=4.91307e-15 clo=0 cao=3.97542e-15 cal=3.97542e-15 is=4.23332e-06 vt0=0.245618 n=1.1638 theta=2.79252e-11 gam=0.127436 gb2=-0.0912576 kvt=-0.000636587 kn=-0.00078404 kgam=0.000513671 xt=0.0646037 isj=1.82942e-18 nj=1.01584 eg=1.19141 tnomc=27 crf=0 jlo=1
.subckt dr_tap1_fwd_model rf out gnd vbody
N1_out rf out gnd gnd vbody dr_tap1_fwd_va1
.ends dr_tap1_fwd_model
