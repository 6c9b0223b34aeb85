# expect: key 'atten_db' = '0.5' out of range, allowed 1.0..30.0 dB
kind atten
name bad_atten_db
atten_db 0.5
