# expect: key 'nf' = 8 gives finger W 0.125 um, allowed w/nf >= 0.15 um
name bad
stages 1
w 1.0 l 0.13 nf 8
c1_w 4.0 c1_l 4.0
c2_w 6.0 c2_l 6.0
body forward vbody 0.6
pair 0 attenuator 0
