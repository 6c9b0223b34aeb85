# expect: key 'ibody' = '500' out of range, allowed 5..100 nA
kind tap
name bad_ibody_high
stages 1
w 4.0 l 0.5
c1_w 6.0 c1_l 6.0
c2_w 2.0 c2_l 2.0
body forward_i ibody 500
