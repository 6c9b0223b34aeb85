# expect: key 'stages' is a key of kind tap, pair, harvest, not of kind atten
kind atten
name bad_other_kind
atten_db 9.0
stages 3
