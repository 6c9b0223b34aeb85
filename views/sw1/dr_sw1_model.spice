* dr_sw1 behavioural model (blocks/rfsw/model/daisy_rfsw.va), fitted by blocks/rfsw/model/fit.tcl
.model dr_sw1_va daisy_rfsw ron=10.0933 tcon=0.00334152 rsh=6.42007 tcsh=0.00333904 coff=3.66841e-14 cp1=5.68055e-14 cp2=2.24933e-13 vth=1.65 tnomc=27
.subckt dr_sw1_model p1 p2 ctl ctlb gnd
N1 p1 p2 ctl ctlb gnd dr_sw1_va
.ends dr_sw1_model
