# expect: not a Tcl dict (odd number of words: every key needs one value)
kind tap
name bad_odd_dict
stages 1
w 4.0 l
