* two_tone_diff.sp  Two tones at 17.75 and 18.25 GHz for IM3, differential output
*===============================================================================
* two_tone_diff.sp  Two-tone intermodulation of the differential amplifier
*===============================================================================

.include ../circuit/bigbandlna_diff.sp
.include static.sp

*---- bench parameters -----------------------------------------------------------
.param flow  = 17.75G
.param fhigh = 18.25G
.param pin   = -35                                ; dBm available per tone
.param vemf  = {sqrt(8*50*1e-3*10**(pin/10))}     ; source EMF per tone, peak

Xdut    rfin  rfoutp  rfoutn  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna_diff

*---- tones and loads --------------------------------------------------------------
Vlow    rf_src    rf_mid    sin(0 {vemf} {flow})
Vhigh   rf_mid    0         sin(0 {vemf} {fhigh})
Rrf     rf_src    rfin      50
Rloadp  rfoutp    0         50
Cloadp  rfoutp    0         50f
Rloadn  rfoutn    0         50
Cloadn  rfoutn    0         50f

*---- one run ----------------------------------------------------------------------
* Grid, window and integration are those of two_tone.sp. The trapezoidal
* rule is kept, because gear's damping follows the time step and adds a
* spurious third-order term. IIP3 is referred to the input, so the 100 ohm
* differential load does not enter it. The post script's gain_db reads vdiff
* as if it were across 50 ohm.
.control
option interp method=trap
set wr_singlescale
set wr_vecnames
save v(rfoutp) v(rfoutn) v(rf_src)
tran 1.25p 5n 0 1.25p
let vdiff = v(rfoutp) - v(rfoutn)
wrdata two_tone.txt vdiff v(rf_src)
.endc
.end
