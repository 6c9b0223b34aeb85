* harvest_tb_load -- the harvester on its load line: RF power-up from zero at
* t = 0 (sine of peak @AMPS@ V at @FREQ@ Hz behind @RSRC@ ohm) into the load
* Rl = @RLOAD@ ohm.  A bench-only ideal shunt inductor Lt at rf tunes out the
* cell's zero-RF input capacitance (it is the lossless part of the user's
* conjugate match), so the current through Vm is nearly the active current and
* the absorbed power avg(v(rf) i(Vm)) is not lost in the reactive power
* (without it the average of a 0.3 mW reactive product carried 25 % error on
* 2 uW).  Vc senses the cell's own current for its input admittance (fundamental
* by a DFT over the last window).  vf: v(out) through an ideal buffer and a
* @TAUF@ s RC (bench-only averaging of the RF ripple for the 90 % crossing).
* The at-sign fields are filled by blocks/harvest/benches/bench.tcl.
* Prints: RES lt <L>;  per amplitude:
*   RES amp <A> <w1> <w2> <w3> <ripple_pp> <pabs> <t90> <rfpk> <v1c> <v1s> <i1c> <i1s> <ib>
* (ib: mean current drawn from the body-bias source, 0 for a tied body)
@HEADER@
Vs src 0 dc 0 sin(0 0 @FREQ@) ac 1
Rs src rfs @RSRC@
Vm rfs rf 0
Lt rf 0 1
Vc rf rfc 0
Vb vb 0 @VBODY@
X1 rfc out 0 @BODYPIN@ @CELL@
Rl out 0 @RLOAD@
Ebuf outb 0 out 0 1
Rf outb vf 1k
Cf vf 0 @CFILT@
.control
save out rf vf i(vm) i(vc) i(vb)
op
ac lin 1 @FREQ@ @FREQ@
let y = i(vc)/v(rf)
let cin = imag(y)/(2*pi*@FREQ@)
let lval = 1/((2*pi*@FREQ@)^2*cin)
echo RES lt $&lval
alter lt = $&lval
let ts = 1/(@FREQ@*@PPP@)
set tsv = "$&ts"
foreach a @AMPS@
  alter @vs[sin] = [ 0 $a @FREQ@ ]
  tran $tsv @TSTOP@ 0 $tsv
  meas tran w1 avg v(out) from=@W1A@ to=@W1B@
  meas tran w2 avg v(out) from=@W2A@ to=@W2B@
  meas tran w3 avg v(out) from=@W3A@ to=@W3B@
  meas tran rip pp v(out) from=@W3A@ to=@W3B@
  let p = v(rf)*i(vm)
  meas tran pabs avg p from=@W3A@ to=@W3B@
  meas tran rfpp pp v(rf) from=@W3A@ to=@W3B@
  let cw = cos(2*pi*@FREQ@*time)
  let sw = sin(2*pi*@FREQ@*time)
  let vc = v(rf)*cw
  let vs = v(rf)*sw
  let ic = i(vc)*cw
  let is = i(vc)*sw
  meas tran v1c avg vc from=@W3A@ to=@W3B@
  meas tran v1s avg vs from=@W3A@ to=@W3B@
  meas tran i1c avg ic from=@W3A@ to=@W3B@
  meas tran i1s avg is from=@W3A@ to=@W3B@
  meas tran ibs avg i(vb) from=@W3A@ to=@W3B@
  let ib = -ibs
  let v90 = 0.9*w3
  let t90 = -1
  meas tran t90 when v(vf)=v90 cross=1
  echo RES amp $a $&w1 $&w2 $&w3 $&rip $&pabs $&t90 $&rfpp $&v1c $&v1s $&i1c $&i1s $&ib
  destroy all
end
.endc
.end
