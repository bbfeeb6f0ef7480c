* tone_step.sp  Gain of an 18 GHz tone after a step of its level
*===============================================================================
* tone_step.sp  Envelope step of one 18 GHz tone
*===============================================================================

.include ../circuit/bigbandlna.sp
.include static.sp

*---- bench parameters -----------------------------------------------------------
.param fin    = 18G
.param tstep  = 2n                                ; 36 cycles, so both sources stay in phase
.param pfrom  = -42                               ; dBm available before the step
.param pto    = -32                               ; dBm available after it
.param vfrom  = {sqrt(8*50*1e-3*10**(pfrom/10))}
.param vto    = {sqrt(8*50*1e-3*10**(pto/10))}

Xdut    rfin  rfout  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna

*---- tone, its step and load --------------------------------------------------------
Vrf     rf_src    rf_mid    sin(0 {vfrom} {fin})
Vstep   rf_mid    0         sin(0 {vto-vfrom} {fin} {tstep})
Rrf     rf_src    rfin      50
Rload   rfout     0         50
Cload   rfout     0         50f

*---- step and its linear reference -------------------------------------------------
* The second run repeats the step 30 dB lower, where the amplifier is linear
* to 1e-4. Dividing the first run's gain by it cycle by cycle removes the
* linear settling of the step, so only the envelope's own dynamics are left.
* The grid is 40 points a cycle, for 6 ns after the step. The model bench
* writes its own grid at other frequencies, and the step at 2 ns is a whole
* number of cycles at 12, 15, 18, 21 and 24 GHz.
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
foreach shift 0 -30
  let run = run + 1
  let from = -42 + $shift
  let to = -32 + $shift
  alterparam pfrom = $&from
  alterparam pto = $&to
  reset
  option method=trap
  tran 1.38888888889p 8n 0 1.38888888889p
  wrdata tone_step_{$&run}.txt v(rfout) v(rf_src)
end
.endc
.end
