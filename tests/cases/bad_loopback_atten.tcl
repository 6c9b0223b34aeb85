# expect: key 'atten_db' = '40' out of range, allowed 1.0..30.0 dB
kind loopback
name bad_loopback_atten
atten_db 40
