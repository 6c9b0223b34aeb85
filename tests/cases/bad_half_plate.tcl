# expect: key 'c2_l' missing (with c2_w), allowed one of: c2 | c2_w and c2_l
kind tap
name bad_half_plate
stages 1
w 4.0 l 0.5
c1_w 6.0 c1_l 6.0
c2_w 2.0
body tied
