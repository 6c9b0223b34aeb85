# tap2_fwd -- 2-stage tap, body fwd.  Sizes from docs/sizing/tap.md.
kind tap
name tap2_fwd
stages 2
w 4.0   l 0.5  nf 1
c1_w 6.0  c1_l 6.0
c2_w 2.0  c2_l 2.0
body forward  vbody 0.6
