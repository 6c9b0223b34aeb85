# sz_harvest_fwd -- harvester size-sweep case: shared C2 plates inside the
# isolated p-well of a forward body, the narrowest diode the chain lane
# allows, C1 larger than C2: built, DRC'd and LVS'd by verify/size_sweep.sh
kind harvest
name sz_harvest_fwd
stages 4
w 2.0 l 0.5
c1_w 9.0 c1_l 9.0
c2_w 4.0 c2_l 4.0
body forward
