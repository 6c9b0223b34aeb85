# pair1_fwd -- matched pair of single-stage taps, body forward 0.6 V on each
# tap's own body pin (vbody_a, vbody_b).  Stays voltage-biased: fed by
# currents (body forward_i) its tap-to-tap mismatch grows from 0.25 to
# 0.41 dB (short form, extracted), beyond the 0.3 dB offset row.
# Sizes from docs/sizing/tap.md (make sizing).
kind pair
name pair1_fwd
stages 1
w 4.0   l 0.5  nf 1
c1_w 6.0  c1_l 6.0
c2_w 2.0  c2_l 2.0
body forward  vbody 0.6
