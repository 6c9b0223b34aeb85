* dr_loop9 behavioural model: two daisy_rfsw switches (blocks/rfsw/model/) and one daisy_att pad
* (blocks/atten/model/), fitted by blocks/loopback/model/model.tcl on the cell's own subcells
.model dr_loop9_swva daisy_rfsw ron=10.0933 tcon=0.00334152 rsh=6.42007 tcsh=0.00333904 coff=3.66841e-14 cp1=5.68055e-14 cp2=2.24933e-13 vth=1.65 tnomc=27
.model dr_loop9_padva daisy_att r1=23.7875 tcr1=-0.000225109 r2=23.7875 tcr2=-0.000225109 r3=40.5862 tcr3=-0.000225331 cp1=4.81761e-15 ct=5.8333e-15 cp2=4.81755e-15 tnomc=27
.subckt dr_loop9_model in out ctl ctlb gnd
NA in na ctl ctlb gnd dr_loop9_swva
NP na nb gnd dr_loop9_padva
NB out nb ctl ctlb gnd dr_loop9_swva
.ends dr_loop9_model
