* rfsw_tb_sparam -- the switch between Z0 ports, 1..6 GHz, at one corner
* (the header lines): instance Xon with ctl = VCTL, ctlb = 0 (through state)
* and instance Xoff with ctl = 0, ctlb = VCTL (isolating state).
* Ports: a 1 V ac source behind Z0 drives port 1, Z0 loads port 2 (ideal
* bench elements), DC at 0 V.  With Vs the source open voltage:
*   S21 = 2 V(port 2) / Vs,   S11 = 2 V(port 1) / Vs - 1
* Writes @OUT@: freq [Hz], insertion loss -20log|S21| on [dB], |S11| on [dB],
* isolation -20log|S21| off [dB]; prints RES done 1.
@HEADER@
* Magic extracts each rppd's body poly as a node tied to the rest by
* capacitors only; 1 Tohm from every node to ground defines its DC level.
.option rshunt=1e12
Vc   con  0 @VCTL@
Vcb  cbon 0 0
Vs   src  0 dc 0 ac 1
Rs   src  a1 @Z0@
Rl   a2   0  @Z0@
Xon  a1 a2 con cbon 0 @CELL@
Vc2  coff  0 0
Vcb2 cboff 0 @VCTL@
Vs2  src2 0 dc 0 ac 1
Rs2  src2 b1 @Z0@
Rl2  b2   0  @Z0@
Xoff b1 b2 coff cboff 0 @CELL@

.control
set wr_singlescale
set wr_vecnames
ac lin 51 1e9 6e9
let il  = -db(2 * v(a2) / v(src))
let s11 = db(2 * v(a1) / v(src) - 1)
let iso = -db(2 * v(b2) / v(src2))
wrdata @OUT@ il s11 iso
echo RES done 1
quit
.endc
.end
