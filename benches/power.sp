* power.sp  Supply power, enabled and settled
*===============================================================================
* power.sp  Supply power of the enabled amplifier
*===============================================================================

.include ../circuit/bigbandlna.sp
.include static.sp

Xdut    rfin  rfout  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna

Rsrc    rfin      0         50
Cload   rfout     0         50f
Rload   rfout     0         50

.control
tran 0.1n 300n
let pw = -(v(vdd_src)*i(Vdd) + v(vddl_src)*i(Vddl))*1e3
meas tran pdc_mw avg pw from=200n to=300n
.endc
.end
