# expect: key 'stages' = '0' out of range, allowed 1..4
kind tap
name bad_stages0
stages 0
w 4.0 l 0.5
c1_w 6.0 c1_l 6.0
c2_w 2.0 c2_l 2.0
body tied
