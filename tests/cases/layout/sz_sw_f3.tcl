# sz_sw_f3 -- layout size-sweep case of the RF switch: narrow 3 um fingers,
# small series and shunt devices (20 and 33 fingers); built, DRC'd and LVS'd
# by verify/size_sweep.sh
kind rfsw
name sz_sw_f3
w_series 60.0  w_shunt 99.0  finger_w 3.0
