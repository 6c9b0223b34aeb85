* tap_tb_flatness -- settled DC change of `out` at amplitude @AREF@ V peak
* over frequency (list @FREQS@ Hz); same source and pad load as
* tap_tb_amplitude.  Time step = 1/(f*@PPP@).  The driver forms dB relative
* to the f0 point.   Prints: RES freq <f> <w1> <w2> <w3>
@HEADER@
Vs src 0 dc 0 sin(0 @AREF@ 1e9)
Rs src rf @RSRC@
@BODYSRC@
X1 rf out 0 @BODYPIN@ @CELL@
Rp out 0 @PADR@
Cp out 0 @PADC@
.control
save out
op
let ped = v(out)
echo RES ped $&ped
foreach f @FREQS@
  alter @vs[sin] = [ 0 @AREF@ $f ]
  let ts = 1/($f*@PPP@)
  set tsv = "$&ts"
  tran $tsv @TSTOP@ 0 $tsv
  meas tran w1 avg v(out) from=@W1A@ to=@W1B@
  meas tran w2 avg v(out) from=@W2A@ to=@W2B@
  meas tran w3 avg v(out) from=@W3A@ to=@W3B@
  echo RES freq $f $&w1 $&w2 $&w3
  destroy all
end
.endc
.end
