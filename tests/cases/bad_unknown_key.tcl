# expect: key 'width' unknown, allowed keys: 
kind tap
name bad_unknown_key
stages 1
width 4.0 l 0.5
c1_w 6.0 c1_l 6.0
c2_w 2.0 c2_l 2.0
body tied
