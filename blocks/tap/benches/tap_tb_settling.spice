* tap_tb_settling -- RF step (0 -> @AREF@ V peak at f0, at t = 0) into the
* tap with the pad load; the driver finds the settled level (window averages
* extrapolated) and the time of the last crossing of 90 % of the change.
* Prints: RES ped <v>;  RES win <w1> <w2> <w3>;  RES wave file.
@HEADER@
Vs src 0 dc 0 sin(0 @AREF@ @F0@)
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
let ts = 1/(@F0@*@PPP@)
set tsv = "$&ts"
tran $tsv @TSTOP@ 0 $tsv
meas tran w1 avg v(out) from=@W1A@ to=@W1B@
meas tran w2 avg v(out) from=@W2A@ to=@W2B@
meas tran w3 avg v(out) from=@W3A@ to=@W3B@
echo RES win $&w1 $&w2 $&w3
* uniform-step waveform of out; the driver averages it per RF period
linearize out
wrdata @WAVE@ out
echo RES wave @WAVE@
.endc
.end
