# expect: key 'l' = '0.1' out of range, allowed 0.13..2.0 um
kind tap
name bad_l_small
stages 1
w 4.0 l 0.1
c1_w 6.0 c1_l 6.0
c2_w 2.0 c2_l 2.0
body tied
