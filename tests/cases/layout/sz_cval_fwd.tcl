# sz_cval_fwd -- layout size-sweep case with C1 and C2 given as values in fF
# (the compiler draws square plates from the kit's area and perimeter terms):
# built, DRC'd and LVS'd by verify/size_sweep.sh
kind tap
name sz_cval_fwd
stages 2
w 4.0 l 0.5
c1 40.0
c2 20.0
body forward
