* tap_tb_mc -- tap-to-tap offset of a matched pair, fixed-seed Monte Carlo
* with the kit mismatch libraries (mos_tt_mismatch, cap_typ_mismatch).  Each
* state: setseed <seed+i>, re-source the pair circuit (@PAIRCKT@, written by
* the driver from the same header), op (pedestals) and the RF transient at
* @AREF@ V peak.  Prints: RES mc <i> <ped_a> <ped_b> <a1> <a2> <a3> <b1> <b2> <b3>
* Pair circuit body (placed after the header in @PAIRCKT@):
*   Vs src 0 dc 0 sin(0 @AREF@ @F0@)
*   Rsa src rfa @RSRC@ / Rsb src rfb @RSRC@
*   XA rfa outa 0 @BODYPIN@ @CELL@ / XB rfb outb 0 @BODYPIN@ @CELL@, pad loads
tap_tb_mc
.control
let ts = 1/(@F0@*@PPP@)
set tsv = "$&ts"
* seeds (spec cond mc_seed + 1 .. mc_seed + states), listed by the driver
* (ngspice prints vectors with 6 digits, so the sum is not formed here)
foreach sv @SEEDS@
  setseed $sv
  source @PAIRCKT@
  save outa outb
  op
  let pa = v(outa)
  let pb = v(outb)
  set pav = "$&pa"
  set pbv = "$&pb"
  tran $tsv @TSTOP@ 0 $tsv
  meas tran a1 avg v(outa) from=@W1A@ to=@W1B@
  meas tran a2 avg v(outa) from=@W2A@ to=@W2B@
  meas tran a3 avg v(outa) from=@W3A@ to=@W3B@
  meas tran b1 avg v(outb) from=@W1A@ to=@W1B@
  meas tran b2 avg v(outb) from=@W2A@ to=@W2B@
  meas tran b3 avg v(outb) from=@W3A@ to=@W3B@
  echo RES mc $sv $pav $pbv $&a1 $&a2 $&a3 $&b1 $&b2 $&b3
  destroy all
  remcirc
end
.endc
.end
