# sz_loop_f8 -- layout size-sweep case of the loopback path: 8 um fingers
# (resistor rows longer than the devices), a 6 dB pad; built, DRC'd and
# LVS'd by verify/size_sweep.sh
kind loopback
name sz_loop_f8
w_series 64.0  w_shunt 160.0  finger_w 8.0  atten_db 6.0
