# expect: key 'l' = 0.1 out of range, allowed 0.13..2.0 um
name bad
stages 1
w 4.0 l 0.1 nf 1
c1_w 4.0 c1_l 4.0
c2_w 6.0 c2_l 6.0
body forward vbody 0.6
pair 0 attenuator 0
