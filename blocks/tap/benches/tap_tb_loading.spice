* tap_tb_loading -- the LNA under test (benches/tap_lna.spice) with a tap on
* its input and one on its output (A), as the user wires them, with one tap
* on its input only (C) or its output only (D), and without (B), at f0: S21 = 2 v(out)/v(src), S11 = 2 v(in)/v(src) - 1 (50 ohm
* ports), and the noise figure from .noise at one point (plots noise1 and
* noise2): F = 1 + (Sin - 4kTR)/(4k 290 K R), Sin the input-referred noise
* density at the circuit temperature T, R the source; the 50 ohm loads are
* noiseless (a noise-figure meter de-embeds its own input).  The tap alone on an ideal source gives its input
* admittance (cin = Im(Y)/omega).  The taps sit at their zero-RF operating
* point with the pad load on `out`.
* Prints: RES ped <V>; RES cin <F>; RES gin <S>; RES s21_with/s21_without/
*         s21_in_only/s21_out_only <dB>; RES s11_with/s11_without <dB>; RES nf_with/nf_without <dB>
@HEADER@
.include @LNA@
Vdd vdd 0 @VDD@
Iba vdd biasa @IBIAS@
Ibb vdd biasb @IBIAS@
Ibc vdd biasc @IBIAS@
Ibd vdd biasd @IBIAS@
@BODYSRC@
* A: the LNA with both taps
Vsa srca 0 dc 0 ac 1
Rsa srca in @RSRC@
XLA in out vdd biasa tap_lna
RLa out 0 @RSRC@ noisy=0
* the taps on in (tap output o1) and on out (tap output o2), from the driver
@TAPS@
Rp1 o1 0 @PADR@
Cp1 o1 0 @PADC@
Rp2 o2 0 @PADR@
Cp2 o2 0 @PADC@
* C: the LNA with one tap, on its input; D: with one tap, on its output
Vsc srcc 0 dc 0 ac 1
Rsc srcc inc @RSRC@
XLC inc outc vdd biasc tap_lna
RLc outc 0 @RSRC@ noisy=0
Vsd srcd 0 dc 0 ac 1
Rsd srcd ind @RSRC@
XLD ind outd vdd biasd tap_lna
RLd outd 0 @RSRC@ noisy=0
@TAPIN@
Rp4 o4 0 @PADR@
Cp4 o4 0 @PADC@
@TAPOUT@
Rp5 o5 0 @PADR@
Cp5 o5 0 @PADC@
* B: the LNA alone
Vsb srcb 0 dc 0 ac 1
Rsb srcb inb @RSRC@
XLB inb outb vdd biasb tap_lna
RLb outb 0 @RSRC@ noisy=0
* the tap alone, driven by an ideal source (admittance at rf; @CELL@ is tap a
* of a pair with tap b beside it)
Vt rft 0 dc 0 ac 1
X3 rft o3 0 @BODYPIN@ @CELL@
Rp3 o3 0 @PADR@
Cp3 o3 0 @PADC@
.control
op
let ped = v(o3)
echo RES ped $&ped
ac lin 1 @F0@ @F0@
let y = -i(vt)
let c = imag(y)/(2*pi*@F0@)
let g = real(y)
echo RES cin $&c
echo RES gin $&g
let sa = db(2*v(out))
let sb = db(2*v(outb))
let ra = db(2*v(in) - 1)
let rb = db(2*v(inb) - 1)
let sc = db(2*v(outc))
let sd = db(2*v(outd))
echo RES s21_in_only $&sc
echo RES s21_out_only $&sd
echo RES s21_with $&sa
echo RES s21_without $&sb
echo RES s11_with $&ra
echo RES s11_without $&rb
let tk = @TEMP@ + 273.15
set tkv = "$&tk"
noise v(out) vsa lin 1 @F0@ @F0@
let fa = 1 + (noise1.inoise_spectrum^2 - 4*1.380649e-23*$tkv*@RSRC@)/(4*1.380649e-23*290*@RSRC@)
let nfa = 10*log10(fa)
echo RES nf_with $&nfa
noise v(outb) vsb lin 1 @F0@ @F0@
let fb = 1 + (noise2.inoise_spectrum^2 - 4*1.380649e-23*$tkv*@RSRC@)/(4*1.380649e-23*290*@RSRC@)
let nfb = 10*log10(fb)
echo RES nf_without $&nfb
.endc
.end
