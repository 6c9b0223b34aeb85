# expect: key 'c1_w' given with 'c1', allowed one of: c1 | c1_w and c1_l
kind tap
name bad_c1_both
stages 1
w 4.0 l 0.5
c1 54.0 c1_w 6.0 c1_l 6.0
c2_w 2.0 c2_l 2.0
body tied
