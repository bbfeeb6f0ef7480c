* two_tone.sp  Two tones at 17.75 and 18.25 GHz for IM3
*===============================================================================
* two_tone.sp  Two-tone intermodulation around 18 GHz
*===============================================================================

.include ../circuit/bigbandlna.sp
.include static.sp

*---- bench parameters -----------------------------------------------------------
.param flow  = 17.75G
.param fhigh = 18.25G
.param pin   = -35                                ; dBm available per tone
.param vemf  = {sqrt(8*50*1e-3*10**(pin/10))}     ; source EMF per tone, peak

Xdut    rfin  rfout  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna

*---- tones and load ---------------------------------------------------------------
Vlow    rf_src    rf_mid    sin(0 {vemf} {flow})
Vhigh   rf_mid    0         sin(0 {vemf} {fhigh})
Rrf     rf_src    rfin      50
Rload   rfout     0         50
Cload   rfout     0         50f

*---- one run ----------------------------------------------------------------------
* Each tone is -35 dBm, so the peak envelope of -29 dBm stays 10 dB below
* input P1dB at tt and fast. Both tones and both IM3 products (17.25 and
* 18.75 GHz) repeat every 4 ns, which the 1.25 ps grid cuts into 3200 points,
* 42 a cycle at 18.75 GHz. The window is 1 to 5 ns.
* The project's gear integration damps the carrier by an amount that follows
* the time step, and the envelope moves the step, so gear added a spurious
* third-order term at 40 points a cycle (0.45 dB of two-tone IIP3 at tt, a
* third of the single tone's AM-PM). The RF runs use the trapezoidal rule,
* which agreed within 0.03 dB with runs at a quarter of the step or less.
.control
option interp method=trap
set wr_singlescale
set wr_vecnames
save v(rfout) v(rf_src)
tran 1.25p 5n 0 1.25p
wrdata two_tone.txt v(rfout) v(rf_src)
.endc
.end
