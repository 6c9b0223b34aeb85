# sz_pair_rep -- layout size-sweep case (pair of replica taps, the gain-extraction
# configuration: four taps in a row, each with its own body pin, the replicas'
# rf tied to gnd): built, DRC'd and LVS'd by verify/size_sweep.sh
kind pair
name sz_pair_rep
stages 1
w 4.0   l 0.5  nf 1
c1_w 6.0  c1_l 6.0
c2_w 2.0  c2_l 2.0
body forward_i  ibody 30
replica 1
