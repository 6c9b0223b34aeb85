# sz_small_fwd -- layout size-sweep case (thin diodes, minimum C1, large C2): built, DRC'd and LVS'd by verify/size_sweep.sh
kind tap
name sz_small_fwd
stages 2
w 1.0 l 0.2 nf 1
c1_w 2.0 c1_l 2.0
c2_w 10.0 c2_l 10.0
body forward
