* tone.sp  Third-order fit, one 18 GHz tone at three levels
*===============================================================================
* tone.sp  Single-tone fit of the third-order term at 18 GHz
*===============================================================================

.include ../circuit/bigbandlna.sp
.include static.sp

*---- bench parameters -----------------------------------------------------------
.param fin   = 18G
.param pin   = -42                                ; dBm available from 50 ohm
.param vemf  = {sqrt(8*50*1e-3*10**(pin/10))}     ; source EMF, peak

Xdut    rfin  rfout  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna

*---- tone and load ----------------------------------------------------------------
Vrf     rf_src    0         sin(0 {vemf} {fin})
Rrf     rf_src    rfin      50
Rload   rfout     0         50
Cload   rfout     0         50f

*---- three levels -----------------------------------------------------------------
* Input P1dB is -18.7 dBm at tt, -17.6 dBm at fast and -20.4 dBm at
* slow_cold, so the top level stays at least 11 dB below it. Each level starts
* from the operating point and runs 2 ns on a uniform grid of 40 points a
* cycle, and the fit reads the 18 cycles from 1 to 2 ns. Later, the rectified
* base current shifts the bias and lifts the single-tone figure by over 1 dB
* at tt and 2 dB at fast within 35 ns, while the two-tone IIP3 stays within
* 0.15 dB from 1 to 25 ns. The step carries twelve digits, because a rounded
* one clips the last step of the grid.
* The project's gear integration damps the carrier by an amount that follows
* the time step, and the envelope moves the step, so gear added a spurious
* third-order term at 40 points a cycle (0.45 dB of two-tone IIP3 at tt, a
* third of the single tone's AM-PM). The RF runs use the trapezoidal rule,
* which agreed within 0.03 dB with runs at a quarter of the step or less.
.control
option interp
set wr_singlescale
set wr_vecnames
save v(rfout) v(rf_src)
let run = 0
foreach level -42 -37 -32
  let run = run + 1
  alterparam pin = $level
  reset
  option method=trap
  tran 1.38888888889p 2n 0 1.38888888889p
  wrdata tone_{$&run}.txt v(rfout) v(rf_src)
end
.endc
.end
