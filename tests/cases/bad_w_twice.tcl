# expect: key 'w' given twice, allowed once
kind tap
name bad_w_twice
stages 1
w 4.0 l 0.5
c1_w 6.0 c1_l 6.0
c2_w 2.0 c2_l 2.0
body tied
w 8.0
