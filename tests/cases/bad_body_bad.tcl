# expect: key 'body' = 'reverse' invalid, allowed tied|forward|forward_i
kind tap
name bad_body_bad
stages 1
w 4.0 l 0.5
c1_w 6.0 c1_l 6.0
c2_w 2.0 c2_l 2.0
body reverse
