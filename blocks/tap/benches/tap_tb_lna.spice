* tap_tb_lna -- the LNA under test alone (benches/tap_lna.spice): its input
* P1dB from the fundamental of v(out) over a sweep of available input power.
* Each point: sine of peak @VSRC@ (V, open circuit, @RSRC@ ohm, so the
* available power is Vs^2 / (8 R)) for @TSTOP@ s (the bias network settles
* in about 50 ns); the fundamental at f0 is the Fourier integral of v(out)
* over the last @NPER@ RF periods.  The driver forms the gain 2 A / Vs against
* the lowest-power point and interpolates its 1 dB fall.
* Prints per point: RES pt <vs> <fund_out>
@HEADER@
.include @LNA@
Vdd vdd 0 @VDD@
Ib vdd bias @IBIAS@
Vs src 0 dc 0 sin(0 0.01 @F0@)
Rs src in @RSRC@
XL in out vdd bias tap_lna
RL out 0 @RSRC@
.control
save out
let ts = 1/(@F0@*@PPP@)
set tsv = "$&ts"
foreach a @VSRC@
  alter @vs[sin] = [ 0 $a @F0@ ]
  tran $tsv @TSTOP@ 0 $tsv
  let vc = v(out)*cos(2*pi*@F0@*time)
  let vq = v(out)*sin(2*pi*@F0@*time)
  meas tran fc integ vc from=@FA@ to=@FB@
  meas tran fq integ vq from=@FA@ to=@FB@
  let fo = 2/(@FB@ - @FA@)*sqrt(fc^2 + fq^2)
  echo RES pt $a $&fo
  destroy all
end
.endc
.end
