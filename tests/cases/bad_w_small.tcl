# expect: key 'w' = '0.1' out of range, allowed 0.15..20.0 um
kind tap
name bad_w_small
stages 1
w 0.1 l 0.5
c1_w 6.0 c1_l 6.0
c2_w 2.0 c2_l 2.0
body tied
