# sz_harvest_odd -- harvester size-sweep case: shared C2 plates with odd
# plates (C2 larger than C1, 3.0/7.5 um), a wide long diode and an odd N
# (the last stage unpaired): built, DRC'd and LVS'd by verify/size_sweep.sh
kind harvest
name sz_harvest_odd
stages 3
w 8.0 l 1.0
c1_w 3.0 c1_l 3.0
c2_w 7.5 c2_l 7.5
body tied
