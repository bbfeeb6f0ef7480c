* sp_low.sp  S-parameters in low gain, and the gain step
*===============================================================================
* sp_low.sp  S-parameters of the whole amplifier in both gain modes
*===============================================================================

.include ../circuit/bigbandlna.sp
.include static.sp

Xdut    rfin  rfout  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna

*---- ports --------------------------------------------------------------------------
Vp1     rfin      0         dc 0 ac 1 portnum 1 z0 50
Vp2     rfout     0         dc 0 ac 0 portnum 2 z0 50
Cload   rfout     0         50f

*---- high gain, then low gain ---------------------------------------------------------
.control
let Rbase = 50
op
sp dec 100 0.1e9 100e9
wrs2p bigbandlna_high.s2p
alterparam gain_lo_on = 1
reset
op
print v(gain_lo) v(xdut.casc_lo) v(xdut.casc)
sp dec 100 0.1e9 100e9
wrs2p bigbandlna_low.s2p
.endc
.end
