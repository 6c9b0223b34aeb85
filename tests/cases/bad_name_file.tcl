# expect: key 'name' = 'tap1_fwd' differs from the file name, allowed bad_name_file
kind tap
name tap1_fwd
stages 1
w 4.0 l 0.5
c1_w 6.0 c1_l 6.0
c2_w 2.0 c2_l 2.0
body forward
