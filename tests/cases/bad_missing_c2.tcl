# expect: key 'c2' missing (required), allowed one of: c2 | c2_w and c2_l
kind tap
name bad_missing_c2
stages 1
w 4.0 l 0.5
c1_w 6.0 c1_l 6.0
body tied
