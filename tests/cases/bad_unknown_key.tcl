# expect: key 'width' unknown, allowed keys:
name bad
stages 1
width 4.0 l 0.13 nf 1
c1_width 4.0 c1_l 4.0
c2_w 6.0 c2_l 6.0
body forward vbody 0.6
pair 0 attenuator 0
