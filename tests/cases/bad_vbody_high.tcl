# expect: key 'vbody' = '0.9' out of range, allowed 0.0..0.7 V
kind tap
name bad_vbody_high
stages 1
w 4.0 l 0.5
c1_w 6.0 c1_l 6.0
c2_w 2.0 c2_l 2.0
body forward vbody 0.9
