* dr_tap3_fwd behavioural model (blocks/tap/model/daisy_tap.va), fitted by blocks/tap/model/fit.tcl
* from pex transistor runs (mos_tt, cap_typ)
* calibration targets: z27 z85 a27_02 a27_1 am40_03 am40_05 a85_03 a85_05 (worst 0.161 dB)
* Committed view: make model VARIANT=tap3_fwd refits it.
.model dr_tap3_fwd_va1 daisy_tap c1=5.496e-14 ca0=1.5779e-14 ca1=-6.15666e-15 ca2=-1.61681e-14 ca3=1.72413e-14 tca0=1.0371e-17 tca1=1.71011e-17 tca2=-1.00687e-16 tca3=7.0538e-17 valo=-0.4 vahi=1 kca=1 c2=6.32e-15 cout=4.94405e-15 clo=6.21905e-15 cao=3.50229e-15 cal=3.50229e-15 is=3.87978e-06 vt0=0.255766 n=1.11598 theta=4.46067e-11 gam=0.145015 gb2=-0.0373677 kvt=-0.000795144 kn=0.00192127 kgam=-0.00027103 xt=-0.000690429 isj=3.03312e-19 nj=1.01584 eg=1.19447 tnomc=27 crf=2.03112e-15 jlo=0
.model dr_tap3_fwd_vak daisy_tap c1=5.496e-14 ca0=1.5779e-14 ca1=-6.15666e-15 ca2=-1.61681e-14 ca3=1.72413e-14 tca0=1.0371e-17 tca1=1.71011e-17 tca2=-1.00687e-16 tca3=7.0538e-17 valo=-0.4 vahi=1 kca=1 c2=6.32e-15 cout=4.94405e-15 clo=6.21905e-15 cao=3.50229e-15 cal=3.50229e-15 is=3.87978e-06 vt0=0.255766 n=1.11598 theta=4.46067e-11 gam=0.145015 gb2=-0.0373677 kvt=-0.000795144 kn=0.00192127 kgam=-0.00027103 xt=-0.000690429 isj=3.03312e-19 nj=1.01584 eg=1.19447 tnomc=27 crf=0 jlo=1
.subckt dr_tap3_fwd_model rf out gnd vbody
N1_rf rf out_1 gnd gnd vbody dr_tap3_fwd_va1
N2_rf rf out_2 out_1 gnd vbody dr_tap3_fwd_vak
N3_rf rf out out_2 gnd vbody dr_tap3_fwd_vak
.ends dr_tap3_fwd_model
