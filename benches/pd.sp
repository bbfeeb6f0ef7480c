* pd.sp  Supply current in power-down
*===============================================================================
* pd.sp  Power-down current of the amplifier
*===============================================================================

.include ../circuit/bigbandlna.sp
.include fixture.sp

Xdut    rfin  rfout  vdd  vddl  0  iref  en  boost  bigbandlna

*---- en low, reference off, boost low --------------------------------------------------
Ven     en_src    0         0
Ren     en_src    en        50
Vref    ref_on    0         0
Vbst    boost_src 0         0
Rbst    boost_src boost     50

Rsrc    rfin      0         50
Cload   rfout     0         50f
Rload   rfout     0         50

.control
tran 1n 2u
let isup = -(i(Vdd) + i(Vddl))*1e6
meas tran ipd_ua avg isup from=1u to=2u
.endc
.end
