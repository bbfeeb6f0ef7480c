* power_diff.sp  Supply power, enabled and settled, differential amplifier
*===============================================================================
* power_diff.sp  Supply power of the enabled differential amplifier
*===============================================================================

.include ../circuit/bigbandlna_diff.sp
.include static.sp

Xdut    rfin  rfoutp  rfoutn  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna_diff

Rsrc    rfin      0         50
Cloadp  rfoutp    0         50f
Rloadp  rfoutp    0         50
Cloadn  rfoutn    0         50f
Rloadn  rfoutn    0         50

.control
tran 0.1n 300n
let pw = -(v(vdd_src)*i(Vdd) + v(vddl_src)*i(Vddl))*1e3
meas tran pdc_mw avg pw from=200n to=300n
.endc
.end
