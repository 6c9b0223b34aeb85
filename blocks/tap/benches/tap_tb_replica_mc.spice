* tap_tb_replica_mc -- residual pedestal of the replica reading at zero RF
* over fixed-seed Monte Carlo states with the kit mismatch sections: per
* state setseed <seed>, re-source the circuit @CKT@ (the replica bench's
* cell and loads, written by the driver), op.
* Prints: RES mc <seed> <vbody> <out> <out_ref> ... (per reading)
tap_tb_replica_mc
.control
foreach sv @SEEDS@
  setseed $sv
  source @CKT@
  op
  echo RES mc $sv $&v(vb) @ZEROS@
  remcirc
end
.endc
.end
