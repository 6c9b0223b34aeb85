# sz_min_tied -- layout size-sweep case (narrow diodes, odd 3 um caps): built, DRC'd and LVS'd by verify/size_sweep.sh
kind tap
name sz_min_tied
stages 3
w 0.5 l 0.13 nf 1
c1_w 3.0 c1_l 3.0
c2_w 3.0 c2_l 3.0
body tied
