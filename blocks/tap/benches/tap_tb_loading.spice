* tap_tb_loading -- small-signal (.ac at f0) gain of the transistor-level
* 50-ohm reference stage (benches/tap_refstage.spice) with and without the tap
* on its output, and the tap's input admittance alone (cin = Im(Y)/omega).
* The tap sits at its zero-RF operating point with the pad load on `out`.
* Prints: RES gain_with <dB>; RES gain_without <dB>; RES cin <F>; RES ped <V>
@HEADER@
.include @REFSTAGE@
Vdd vdd 0 @VDD@
Vbi vbias 0 @VBIAS@
@BODYSRC@
* stage A with the tap at its output
Vsa srca 0 dc 0 ac 1
Rsa srca na @RSRC@
Cca na ina 100p
XSA ina outa vdd vbias 0 tap_refstage
X1 outa o1 0 @BODYPIN@ @CELL@
Rp1 o1 0 @PADR@
Cp1 o1 0 @PADC@
* stage B without the tap
Vsb srcb 0 dc 0 ac 1
Rsb srcb nb @RSRC@
Ccb nb inb 100p
XSB inb outb vdd vbias 0 tap_refstage
* the tap alone, driven by an ideal source (admittance at rf)
Vt rft 0 dc 0 ac 1
X3 rft o3 0 @BODYPIN@ @CELL@
Rp3 o3 0 @PADR@
Cp3 o3 0 @PADC@
.control
op
let ped = v(o3)
echo RES ped $&ped
ac lin 1 @F0@ @F0@
let ga = db(v(outa))
let gb = db(v(outb))
let y = -i(vt)
let c = imag(y)/(2*pi*@F0@)
let g = real(y)
echo RES gain_with $&ga
echo RES gain_without $&gb
echo RES cin $&c
echo RES gin $&g
.endc
.end
