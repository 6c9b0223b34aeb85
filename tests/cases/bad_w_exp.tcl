# expect: key 'w' = '4e9999' not a decimal number, allowed 0.15..20.0 um
kind tap
name bad_w_exp
stages 1
w 4e9999 l 0.5
c1_w 6.0 c1_l 6.0
c2_w 2.0 c2_l 2.0
body tied
