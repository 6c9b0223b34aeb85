* pair_tb_gain -- the laid-out pair at the reference stage: tap a on its
* input, tap b on its output, as the user wires a pair
* (benches/tap_refstage.spice).  True gain: .ac v(out)/v(in) at f0 with both
* taps attached.  Detector outputs: settled change of each tap's `out` with a
* sine of @AIN@ V peak (open circuit, @RSRC@ ohm) at the stage input.  The
* driver turns each change into an amplitude through the detector's transfer
* curve measured at the same corner (tap_tb_amplitude, rf-node amplitude).
* Prints: RES ped <p1> <p2>; RES gain_ac <dB>; RES tap1 <w1> <w2> <w3>;
*         RES tap2 <w1> <w2> <w3>; RES pk <in_pk> <out_pk>
@HEADER@
.include @REFSTAGE@
Vdd vdd 0 @VDD@
Vbi vbias 0 @VBIAS@
@BODYSRC@
Vs src 0 dc 0 ac 1 sin(0 @AIN@ @F0@)
Rs src n1 @RSRC@
Cc n1 in 100p
XS in out vdd vbias 0 tap_refstage
XP in o1 out o2 0 @BODYPIN@ @CELL@
Rp1 o1 0 @PADR@
Cp1 o1 0 @PADC@
Rp2 o2 0 @PADR@
Cp2 o2 0 @PADC@
.control
save in out o1 o2
op
let p1 = v(o1)
let p2 = v(o2)
echo RES ped $&p1 $&p2
ac lin 1 @F0@ @F0@
let g = db(v(out)/v(in))
echo RES gain_ac $&g
destroy all
let ts = 1/(@F0@*@PPP@)
set tsv = "$&ts"
tran $tsv @TSTOP@ 0 $tsv
meas tran a1 avg v(o1) from=@W1A@ to=@W1B@
meas tran a2 avg v(o1) from=@W2A@ to=@W2B@
meas tran a3 avg v(o1) from=@W3A@ to=@W3B@
meas tran b1 avg v(o2) from=@W1A@ to=@W1B@
meas tran b2 avg v(o2) from=@W2A@ to=@W2B@
meas tran b3 avg v(o2) from=@W3A@ to=@W3B@
meas tran inpp pp v(in) from=@W3A@ to=@W3B@
meas tran outpp pp v(out) from=@W3A@ to=@W3B@
echo RES tap1 $&a1 $&a2 $&a3
echo RES tap2 $&b1 $&b2 $&b3
echo RES pk $&inpp $&outpp
.endc
.end
