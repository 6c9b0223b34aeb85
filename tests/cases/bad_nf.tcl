# expect: key 'nf' = '2' out of range, allowed 1..1
kind tap
name bad_nf
stages 1
w 4.0 l 0.5 nf 2
c1_w 6.0 c1_l 6.0
c2_w 2.0 c2_l 2.0
body tied
