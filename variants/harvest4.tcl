# harvest4 -- 4-stage harvesting rectifier, body tied.  Sizes from
# docs/sizing/harvest.md (make sizing).
kind harvest
name harvest4
stages 4
w 2.0   l 0.5  nf 1
c1_w 4.0  c1_l 4.0
c2_w 6.0  c2_l 6.0
body tied
share yes
