* dr_tap1_tied behavioural model (blocks/tap/model/daisy_tap.va), fitted by blocks/tap/model/fit.tcl
* from pex transistor runs (mos_tt, cap_typ)
* calibration targets: a27_05 a27_1 am40_03 am40_05 a85_03 a85_05 (worst 0.021 dB)
* Committed view: make model VARIANT=tap1_tied refits it.
.model dr_tap1_tied_va1 daisy_tap c1=5.496e-14 ca0=1.0569e-14 ca1=-1.03465e-14 ca2=2.58638e-14 ca3=-1.77229e-14 tca0=7.88801e-18 tca1=-2.79828e-17 tca2=2.3192e-17 tca3=-1.1078e-18 valo=-0.4 vahi=1 kca=1 c2=6.32e-15 cout=3.96055e-15 clo=0 cao=2.42261e-15 cal=2.42261e-15 is=4.31928e-06 vt0=0.271261 n=1.11813 theta=0.0079665 gam=0.134667 gb2=-0.0292404 kvt=-0.000701162 kn=-0.000654684 kgam=-3.91376e-07 xt=0.100543 isj=4.98074e-19 nj=1.01584 eg=1.13238 tnomc=27 crf=2.35462e-15 jlo=0
.model dr_tap1_tied_vak daisy_tap c1=5.496e-14 ca0=1.0569e-14 ca1=-1.03465e-14 ca2=2.58638e-14 ca3=-1.77229e-14 tca0=7.88801e-18 tca1=-2.79828e-17 tca2=2.3192e-17 tca3=-1.1078e-18 valo=-0.4 vahi=1 kca=1 c2=6.32e-15 cout=3.96055e-15 clo=0 cao=2.42261e-15 cal=2.42261e-15 is=4.31928e-06 vt0=0.271261 n=1.11813 theta=0.0079665 gam=0.134667 gb2=-0.0292404 kvt=-0.000701162 kn=-0.000654684 kgam=-3.91376e-07 xt=0.100543 isj=4.98074e-19 nj=1.01584 eg=1.13238 tnomc=27 crf=0 jlo=1
.subckt dr_tap1_tied_model rf out gnd
N1_rf rf out gnd gnd gnd dr_tap1_tied_va1
.ends dr_tap1_tied_model
