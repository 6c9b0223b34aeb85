# sz_huge_fwd -- layout size-sweep case (maximum C1 (Metal5 above 10 um), minimum C2): built, DRC'd and LVS'd by verify/size_sweep.sh
kind tap
name sz_huge_fwd
stages 2
w 20.0 l 0.5 nf 1
c1_w 30.0 c1_l 30.0
c2_w 2.0 c2_l 2.0
body forward
