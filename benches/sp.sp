* sp.sp  S-parameters, K and B1 from 0.1 to 100 GHz
*===============================================================================
* sp.sp  S-parameters of the whole amplifier
*===============================================================================

.include ../circuit/bigbandlna.sp
.include static.sp

Xdut    rfin  rfout  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna

*---- ports --------------------------------------------------------------------------
Vp1     rfin      0         dc 0 ac 1 portnum 1 z0 50
Vp2     rfout     0         dc 0 ac 0 portnum 2 z0 50
Cload   rfout     0         50f

.control
op
sp dec 100 0.1e9 100e9
let Rbase = 50
wrs2p bigbandlna.s2p
.endc
.end
