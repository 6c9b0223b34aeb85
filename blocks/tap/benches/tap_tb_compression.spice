* tap_tb_compression -- the LNA under test (benches/tap_lna.spice) with a
* tap at its input and one at its output, swept over available input power
* (sine of peak Vs = @VSRC@ V open circuit behind @RSRC@ ohm: Pav = Vs^2 / (8 R)).
* Per point: the window averages of both taps' `out` (the driver extrapolates
* the settled change and turns it into an amplitude through each tap's own
* transfer curve at the same corner) and the fundamental of v(in) and v(out)
* (Fourier integrals over the last window): the true gain 2 A_out / Vs.
* Prints: RES ped <p1> <p2>; per point RES pt <vs> <a1> <a2> <a3> <b1> <b2> <b3>
*         <fund_in> <fund_out>
@HEADER@
.include @LNA@
Vdd vdd 0 @VDD@
Ib vdd bias @IBIAS@
@BODYSRC@
Vs src 0 dc 0 sin(0 0.01 @F0@)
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
let ts = 1/(@F0@*@PPP@)
set tsv = "$&ts"
foreach a @VSRC@
  alter @vs[sin] = [ 0 $a @F0@ ]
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
  echo RES pt $a $&a1 $&a2 $&a3 $&b1 $&b2 $&b3 $&fi $&fo
  destroy all
end
.endc
.end
