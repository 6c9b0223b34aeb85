# expect: key 'c2_l' = '40' out of range, allowed 2.0..30.0 um
kind tap
name bad_c2_big
stages 1
w 4.0 l 0.5
c1_w 6.0 c1_l 6.0
c2_w 2.0 c2_l 40
body tied
