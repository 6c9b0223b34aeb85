# expect: key 'stages' = '1.5' not a number, allowed 1..4
name bad
stages 1.5
w 4.0 l 0.13 nf 1
c1_w 4.0 c1_l 4.0
c2_w 6.0 c2_l 6.0
body forward vbody 0.6
pair 0 attenuator 0
