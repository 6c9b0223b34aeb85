* xschem_user_bench.ctl -- the control block of the user-deck test
* (tests/t_45_xschem_user): zero-RF operating point, then the output
* change at 50 mV peak averaged over the last 24 RF periods of 1.5 us.
.option reltol=1e-4 vntol=1e-9
.control
op
tran 4.018e-11 1.5e-6
meas tran vavg avg v(out) from=1.49e-6 to=1.5e-6
let dv = vavg - op1.v(out)
echo RES dv $&dv
wrdata vout.txt v(out)
quit
.endc
