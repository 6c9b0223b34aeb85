# sz_wide_tied -- layout size-sweep case (wide diodes, oblong caps): built, DRC'd and LVS'd by verify/size_sweep.sh
kind tap
name sz_wide_tied
stages 1
w 10.0 l 0.13 nf 1
c1_w 8.0 c1_l 3.0
c2_w 4.0 c2_l 12.0
body tied
