# expect: key 'c1' = '5000' out of range, allowed 6.3..1350 fF
kind tap
name bad_c1_value
stages 1
w 4.0 l 0.5
c1 5000
c2_w 2.0 c2_l 2.0
body tied
