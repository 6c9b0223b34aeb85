* tap_tb_replica_ckt -- the circuit of tap_tb_replica_mc (sourced per state):
* the cell at zero RF, inputs on @RSRC@ ohm, outputs on the pad load.
@HEADER@
Vs src 0 dc 0
@DUT@
.end
