* loopback_tb_sparam -- the loopback path between Z0 ports, 1..6 GHz, at one
* corner (the header lines): Xon path on (ctl = VCTL, ctlb = 0), Xoff both
* switches off (ctl = 0, ctlb = VCTL), and Xsw, one switch alone (the
* hand-written netlist of the same switch, @SWCELL@), on: the reference of
* the expected loss atten_db + 2 x its loss.  Ports: a 1 V ac source behind
* Z0 drives port 1, Z0 loads port 2 (ideal bench elements), DC at 0 V.
*   S21 = 2 V(port 2) / Vs,   S11 = 2 V(port 1) / Vs - 1
* Writes @OUT@: freq, loss on [dB], |S11| on [dB], isolation off [dB], loss of
* the one switch [dB]; prints RES done 1.
@HEADER@
.include @SWNET@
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
Vs3  src3 0 dc 0 ac 1
Rs3  src3 c1 @Z0@
Rl3  c2   0  @Z0@
Xsw  c1 c2 con cbon 0 @SWCELL@

.control
set wr_singlescale
set wr_vecnames
ac lin 51 1e9 6e9
let il  = -db(2 * v(a2) / v(src))
let s11 = db(2 * v(a1) / v(src) - 1)
let iso = -db(2 * v(b2) / v(src2))
let ilsw = -db(2 * v(c2) / v(src3))
wrdata @OUT@ il s11 iso ilsw
echo RES done 1
quit
.endc
.end
