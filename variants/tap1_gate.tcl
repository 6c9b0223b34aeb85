# tap1_gate -- single-stage gate-biased doubler: M1 and M2 conduct through a
# gate bias that a replica diode fed Iref sets (pin iref), so the cold
# corners keep the sensitivity and speed that diode connection loses there.
# Sizes from docs/sizing/tap.md (make sizing; section 6 for the bias parts).
kind tap
name tap1_gate
stages 1
w 4.0   l 0.5  nf 1
c1_w 6.0  c1_l 6.0
c2_w 2.0  c2_l 2.0
body tied
bias gate  iref 50
cc_w 3.0  cd_w 4.0  rg_l 12.0
