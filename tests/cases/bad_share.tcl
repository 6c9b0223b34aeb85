# expect: key 'share' = 'both' invalid, allowed yes|no
kind harvest
name bad_share
stages 2
w 2.0 l 0.5
c1_w 4.0 c1_l 4.0
c2_w 6.0 c2_l 6.0
body tied share both
