* atten_tb_sparam -- T attenuator pad: |S21| and |S11| between Z0 ports,
* 1..6 GHz, at one resistor corner and temperature (the header lines).
* Ports: a 1 V ac source behind Z0 drives p1, Z0 loads p2 (ideal bench
* elements).  With Vs the source open voltage:
*   S21 = 2 V(p2) / Vs,   S11 = 2 V(p1) / Vs - 1      (pad reciprocal, so S12 = S21)
* Writes @OUT@: freq [Hz], insertion loss -20log|S21| [dB], return loss -20log|S11| [dB];
* prints RES done 1.
@HEADER@
Vs  src 0 dc 0 ac 1
Rs  src p1 @Z0@
Rl  p2  0  @Z0@
Xdut p1 p2 0 @CELL@

.control
set wr_singlescale
set wr_vecnames
ac lin 51 1e9 6e9
let s21 = 2 * v(p2) / v(src)
let s11 = 2 * v(p1) / v(src) - 1
let il = -db(s21)
let rl = -db(s11)
wrdata @OUT@ il rl
echo RES done 1
quit
.endc
.end
