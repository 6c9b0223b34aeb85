# expect: key 'vctl' = '5.0' out of range, allowed 3.0..3.6 V
kind rfsw
name bad_rfsw_vctl
vctl 5.0
