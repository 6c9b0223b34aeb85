# expect: key 'w' = '4.0000000000000000000...' too long (59 characters), allowed 0.15..20.0 um
kind tap
name bad_w_long
stages 1
w 4.000000000000000000000000000000000000000000000000000000001 l 0.5
c1_w 6.0 c1_l 6.0
c2_w 2.0 c2_l 2.0
body tied
