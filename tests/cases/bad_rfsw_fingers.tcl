# expect: key 'w_series' = '142.0' is not a whole number of fingers of finger_w 5.0 um, allowed multiples of finger_w
kind rfsw
name bad_rfsw_fingers
w_series 142.0  w_shunt 220.0
