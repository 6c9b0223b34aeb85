# att9 -- the -9 dB T attenuator leaf in rppd (document 003, eqs. 1-2), Z0 = 50 ohm.
kind atten
name att9
atten_db 9.0  z0 50.0
