* rfsw_tb_switching -- the control: switching time and DC current, at one
* corner (the header lines).
* Switching: 0.1 V DC behind Z0 into port 1, Z0 on port 2; ctl steps 0 ->
* VCTL at 2 ns and back at 32 ns (100 ps edges), ctlb the complement.
*   ton  = from the ctl edge's 50 % point until V(port 2) reaches 90 % of its on level
*   toff = from the falling edge's 50 % point until V(port 2) falls to 10 % of it
* DC: a second instance with ctl = ctlb = VCTL (both gates high, ports at 0 V
* through Z0): the current into each control pin.
* Prints: RES ton <s>, RES toff <s>, RES ictl <A>, RES ictlb <A>.
@HEADER@
* Magic extracts each rppd's body poly as a node tied to the rest by
* capacitors only; 1 Tohm from every node to ground defines its DC level.
.option rshunt=1e12
Vsd  src 0 0.1
Rs   src a1 @Z0@
Rl   a2  0  @Z0@
Vc   con  0 pulse(0 @VCTL@ 2n 100p 100p 30n 200n)
Vcb  cbon 0 pulse(@VCTL@ 0 2n 100p 100p 30n 200n)
Xsw  a1 a2 con cbon 0 @CELL@
Rs3  d1 0 @Z0@
Rl3  d2 0 @Z0@
Vdc  cd  0 @VCTL@
Vdcb cbd 0 @VCTL@
Xdc  d1 d2 cd cbd 0 @CELL@

.control
op
let ictl = abs(i(vdc))
let ictlb = abs(i(vdcb))
echo RES ictl $&ictl
echo RES ictlb $&ictlb
tran 50p 60n
meas tran von avg v(a2) from=26n to=32n
let v90 = 0.9 * von
let v10 = 0.1 * von
meas tran tup when v(a2)=v90 rise=1
meas tran tdn when v(a2)=v10 fall=1
let ton = tup - 2.05n
let toff = tdn - 32.05n
echo RES ton $&ton
echo RES toff $&toff
quit
.endc
.end
