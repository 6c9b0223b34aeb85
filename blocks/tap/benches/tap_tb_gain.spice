* tap_tb_gain -- two taps at the input and the output of the LNA under test
* (benches/tap_lna.spice), as the user wires them.  True gain: S21 = 2
* v(out)/v(src) from .ac at f0 with both taps attached (50 ohm ports), and
* S11.  Detector outputs: settled change of each tap's `out` with a sine of
* @VSRC@ V peak (open circuit, @RSRC@ ohm: available power @PAV@ dBm, well
* below the LNA's input P1dB) at the LNA input.  The driver turns each change
* into an amplitude through the detector's transfer curve measured at the
* same corner (tap_tb_amplitude, rf-node amplitude).
* Prints: RES ped <p1> <p2>; RES s21 <dB>; RES s11 <dB>; RES match <20 log|1+S11|>;
*         RES tap1 <w1> <w2> <w3>;
*         RES tap2 <w1> <w2> <w3>; RES fund <in_pk> <out_pk> (Fourier, last window)
@HEADER@
.include @LNA@
Vdd vdd 0 @VDD@
Ib vdd bias @IBIAS@
@BODYSRC@
Vs src 0 dc 0 ac 1 sin(0 @VSRC@ @F0@)
Rs src in @RSRC@
XL in out vdd bias tap_lna
RL out 0 @RSRC@
* the taps on in (tap output o1) and on out (tap output o2), from the driver
@TAPS@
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
let s21 = db(2*v(out))
let s11 = db(2*v(in) - 1)
let m = db(2*v(in))
echo RES s21 $&s21
echo RES s11 $&s11
echo RES match $&m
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
let ic = v(in)*cos(2*pi*@F0@*time)
let iq = v(in)*sin(2*pi*@F0@*time)
let oc = v(out)*cos(2*pi*@F0@*time)
let oq = v(out)*sin(2*pi*@F0@*time)
meas tran fic integ ic from=@W3A@ to=@W3B@
meas tran fiq integ iq from=@W3A@ to=@W3B@
meas tran foc integ oc from=@W3A@ to=@W3B@
meas tran foq integ oq from=@W3A@ to=@W3B@
let fi = 2/(@W3B@ - @W3A@)*sqrt(fic^2 + fiq^2)
let fo = 2/(@W3B@ - @W3A@)*sqrt(foc^2 + foq^2)
echo RES tap1 $&a1 $&a2 $&a3
echo RES tap2 $&b1 $&b2 $&b3
echo RES fund $&fi $&fo
.endc
.end
