# expect: key 'ibody' = '30' set with body forward, allowed only with body forward_i
kind tap
name bad_ibody_voltage
stages 1
w 4.0 l 0.5
c1_w 6.0 c1_l 6.0
c2_w 2.0 c2_l 2.0
body forward vbody 0.6 ibody 30
