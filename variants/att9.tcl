# att9 -- the -9 dB T attenuator leaf in rppd (document 003, eqs. 1-2), Z0 = 50 ohm.
# The tap keys are carried but unused: attenuator 1 makes this variant the pad alone.
name att9
stages 1
w 4.0   l 0.13
c1_w 4.0  c1_l 4.0
c2_w 6.0  c2_l 6.0
body tied
attenuator 1  atten_db 9.0  z0 50.0
