# expect: key 'w' = '0x4' not a decimal number, allowed 0.15..20.0 um
kind tap
name bad_w_hex
stages 1
w 0x4 l 0.5
c1_w 6.0 c1_l 6.0
c2_w 2.0 c2_l 2.0
body tied
