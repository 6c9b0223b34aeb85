* tap_tb_amplitude -- settled DC change of `out` against zero RF input, swept
* over RF amplitude at f0 (the heavy-load deck: the same at the second voltmeter
* load, lna.tcl heavy_*).  Source: sine of peak @AMPS@ (V, open circuit)
* behind @RSRC@ ohm.  Pad load: R||C from spec cond (the kit's sg13g2_bondpad.lib
* `bondpad` is an empty placeholder subckt, so the pad is modelled as R||C).
* The at-sign fields are filled by blocks/tap/benches/bench.tcl (lib/bench.tcl).
* Prints: RES ped <v(out) at zero RF>; RES vb <body pin node at zero RF>;
* per point: RES amp <A> <rfpk> <w1> <w2> <w3>  (window averages of
* v(out) ending at tstop/3, 2*tstop/3, tstop; the driver extrapolates).
@HEADER@
Vs src 0 dc 0 sin(0 0 @F0@)
Rs src rf @RSRC@
@BODYSRC@
X1 rf out 0 @BODYPIN@ @CELL@
Rp out 0 @PADR@
Cp out 0 @PADC@
.control
save out rf vb
op
let ped = v(out)
echo RES ped $&ped
let vbv = v(vb)
echo RES vb $&vbv
let ts = 1/(@F0@*@PPP@)
set tsv = "$&ts"
foreach a @AMPS@
  alter @vs[sin] = [ 0 $a @F0@ ]
  tran $tsv @TSTOP@ 0 $tsv
  meas tran w1 avg v(out) from=@W1A@ to=@W1B@
  meas tran w2 avg v(out) from=@W2A@ to=@W2B@
  meas tran w3 avg v(out) from=@W3A@ to=@W3B@
  meas tran rfpp pp v(rf) from=@W3A@ to=@W3B@
  echo RES amp $a $&rfpp $&w1 $&w2 $&w3
  destroy all
end
.endc
.end
