* rfsw_tb_power -- large signal at f0 from a Z0 source into a Z0 load, at
* one corner (the header lines), in state @STATE@ (ctl = @VC@ V, ctlb =
* @VCB@ V).  For each source amplitude A (open voltage, V peak) in @AMPS@
* the fundamental of the measured node is the DFT over @NWIN@ whole periods
* after @NSKIP@ settling periods (the gate resistors let the gates follow
* the swing; their RC is a few ns):
*   on : port 2, gain 20log(2 V2 / A) (the insertion gain)
*   off: port 1, the node the off switch hangs on, 20log(V1 / A) (0 dB
*        while port 1 stays open)
* Prints RES @STATE@ <A> <dB> per amplitude (a run the simulator cannot
* finish prints no number and ends the curve).
@HEADER@
* Magic extracts each rppd's body poly as a node tied to the rest by
* capacitors only; 1 Tohm from every node to ground defines its DC level.
.option rshunt=1e12
.param amp = 0.1
Vc   c   0 @VC@
Vcb  cb  0 @VCB@
Vs   src 0 dc 0 sin(0 {amp} @F0@)
Rs   src a1 @Z0@
Rl   a2  0  @Z0@
Xsw  a1 a2 c cb 0 @CELL@

.control
let per = 1 / @F0@
let tstep = per / 64
let t0 = per * @NSKIP@
let t1 = per * (@NSKIP@ + @NWIN@)
foreach a @AMPS@
  alterparam amp = $a
  reset
  tran $&tstep $&t1 $&t0 $&tstep
  linearize v(@NODE@)
  let w = 2 * pi * @F0@ * time
  let vf = 2 * sqrt(mean(v(@NODE@) * sin(w))^2 + mean(v(@NODE@) * cos(w))^2)
  let g = 20 * log10(@K@ * vf / $a)
  echo RES @STATE@ $a $&g
end
quit
.endc
.end
