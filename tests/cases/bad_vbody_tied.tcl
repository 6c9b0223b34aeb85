# expect: key 'vbody' = '0.5' set with body tied, allowed only with body forward
kind tap
name bad_vbody_tied
stages 1
w 4.0 l 0.5
c1_w 6.0 c1_l 6.0
c2_w 2.0 c2_l 2.0
body tied vbody 0.5
