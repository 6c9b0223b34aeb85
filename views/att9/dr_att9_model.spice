* dr_att9 behavioural model (blocks/atten/model/daisy_att.va), fitted by blocks/atten/model/fit.tcl
.model dr_att9_va daisy_att r1=23.7875 tcr1=-0.000225109 r2=23.7875 tcr2=-0.000225109 r3=40.5862 tcr3=-0.000225331 cp1=4.81761e-15 ct=5.8333e-15 cp2=4.81755e-15 tnomc=27
.subckt dr_att9_model p1 p2 gnd
N1 p1 p2 gnd dr_att9_va
.ends dr_att9_model
