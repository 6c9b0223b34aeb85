* tap1_fwd, the extracted transistor netlist, at 50 mV peak and 2.4 GHz from
* 50 ohm, read by a 10 Mohm voltmeter (100 fF with its probe).  Run from the
* repository root after `make`, with the kit's .spiceinit beside it:
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b docs/examples/tap1_fwd_netlist.spice
* The detector's output is the change against the zero-RF reading.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include build/tap1_fwd/dr_tap1_fwd.pex.spice
Vrf src 0 dc 0 sin(0 0.05 2.4e9)
Rs src rf 50
Vb vbody 0 0.6
X1 rf out 0 vbody dr_tap1_fwd
Rm out 0 10e6
Cm out 0 100f
.option reltol=1e-4 vntol=1e-9
.control
op
tran 40p 1.5u
meas tran vout avg v(out) from=1.4u to=1.5u
let change = vout - op1.v(out)
echo RES change $&change
.endc
.end
