# sz_pair_tied -- layout size-sweep case (two-stage pair, tied): built, DRC'd and LVS'd by verify/size_sweep.sh
kind pair
name sz_pair_tied
stages 2
w 2.0 l 0.13 nf 1
c1_w 5.0 c1_l 5.0
c2_w 7.0 c2_l 7.0
body tied
