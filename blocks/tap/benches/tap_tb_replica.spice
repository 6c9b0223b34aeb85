* tap_tb_replica -- the replica reading as the user takes it: out - out_ref
* of every sensing tap of the cell against its RF-grounded replica, at zero
* RF (op) and with a sine of @AREF@ V peak at f0 on every RF input (each
* through @RSRC@ ohm); every output on the pad load.
* Prints: RES zero <vbody> <out> <out_ref> ... (per reading);
*         RES win <k> <w1> <w2> <w3> (window averages of reading k,
*         ending at tstop/3, 2 tstop/3, tstop; the driver extrapolates)
@HEADER@
Vs src 0 dc 0 sin(0 0 @F0@)
@DUT@
.control
save vb @SAVES@
op
echo RES zero $&v(vb) @ZEROS@
let ts = 1/(@F0@*@PPP@)
set tsv = "$&ts"
alter @vs[sin] = [ 0 @AREF@ @F0@ ]
tran $tsv @TSTOP@ 0 $tsv
@WINS@
.endc
.end
