# tap1_fwd -- default variant: single-stage tap, forward body bias 0.6 V.
# Sizes from docs/sizing/tap.md (make sizing).
kind tap
name tap1_fwd
stages 1
w 4.0   l 0.5  nf 1
c1_w 6.0  c1_l 6.0
c2_w 2.0  c2_l 2.0
body forward  vbody 0.6
