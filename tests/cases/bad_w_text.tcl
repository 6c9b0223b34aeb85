# expect: key 'w' = 'wide' not a number, allowed 0.15..20.0 um
name bad
stages 1
w wide l 0.13 nf 1
c1_w wide c1_l 4.0
c2_w 6.0 c2_l 6.0
body forward vbody 0.6
pair 0 attenuator 0
