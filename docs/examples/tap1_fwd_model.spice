* tap1_fwd, its Verilog-A model, in the same bench as tap1_fwd_netlist.spice.
* Compile the model once (openvaf blocks/tap/model/daisy_tap.va -o
* build/daisy_tap.osdi), then run from the repository root with the kit's
* .spiceinit beside it:
*   PDK=ihp-sg13g2 ngspice -b docs/examples/tap1_fwd_model.spice
.include views/tap1_fwd/dr_tap1_fwd_model.spice
Vrf src 0 dc 0 sin(0 0.05 2.4e9)
Rs src rf 50
Vb vbody 0 0.6
X1 rf out 0 vbody dr_tap1_fwd_model
Rm out 0 10e6
Cm out 0 100f
.option reltol=1e-4 vntol=1e-9
.control
pre_osdi build/daisy_tap.osdi
op
tran 40p 1.5u
meas tran vout avg v(out) from=1.4u to=1.5u
let change = vout - op1.v(out)
echo RES change $&change
.endc
.end
