* att_tb_sparam -- T attenuator pad: |S21| and |S11| between Z0 ports, 1..6 GHz.
* Template: benches/att_check.tcl fills the @KEY@ fields and runs one copy per
* (netlist, resistor corner) in build/<v>/ (beside a copy of the kit .spiceinit).
*   @CORNER@  res_typ | res_bcs | res_wcs        (cornerRES.lib section)
*   @DUT@     netlist file holding .subckt @CELL@ (hand-written or extracted)
*   @CALL@    the X line calling @CELL@ with p1 p2 gnd on nodes p1 p2 0
*   @Z0@      port impedance [ohm] (variant key z0)
*   @OUT@     data file: freq [Hz], insertion loss -20log|S21| [dB], return loss -20log|S11| [dB]
* Ports: a 1 V ac source behind Z0 drives p1, Z0 loads p2 (ideal bench
* elements).  With Vs the source open voltage:
*   S21 = 2 V(p2) / Vs,   S11 = 2 V(p1) / Vs - 1      (pad reciprocal, so S12 = S21)

.lib cornerRES.lib @CORNER@
.include @DUT@

Vs  src 0 dc 0 ac 1
Rs  src p1 @Z0@
Rl  p2  0  @Z0@
@CALL@

.control
set wr_singlescale
set wr_vecnames
ac lin 51 1e9 6e9
let s21 = 2 * v(p2) / v(src)
let s11 = 2 * v(p1) / v(src) - 1
let il = -db(s21)
let rl = -db(s11)
wrdata @OUT@ il rl
quit
.endc
.end
