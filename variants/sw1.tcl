# sw1 -- series-shunt thick-gate RF switch (issue 15): series W 140 um, shunt
# W 220 um, L 0.45 um, 5 um fingers, 10 kohm rppd gate resistors, Z0 50 ohm.
kind rfsw
name sw1
w_series 140.0  w_shunt 220.0  l 0.45  finger_w 5.0  r_gate 10000  z0 50.0  vctl 3.3
