# expect: key 'body' = 'reverse' invalid, allowed tied|forward
name bad
stages 1
w 4.0 l 0.13 nf 1
c1_w 4.0 c1_l 4.0
c2_w 6.0 c2_l 6.0
body reverse vbody 0.6
pair 0 attenuator 0
