# loop9 -- the loopback path of document 003 (Figure 12): switch sw1, the
# -9 dB T pad att9, switch sw1 mirrored; one cell.
kind loopback
name loop9
w_series 140.0  w_shunt 220.0  l 0.45  finger_w 5.0  r_gate 10000  z0 50.0  vctl 3.3  atten_db 9.0
