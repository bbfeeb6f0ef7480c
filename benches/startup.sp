* startup.sp  Stage currents after a supply ramp with en high
*===============================================================================
* startup.sp  Bias start-up from a supply ramp with en high
*===============================================================================

.include ../circuit/bigbandlna.sp

Xdut    rfin  rfout  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna

*---- supplies, ramped from 0 in 1 us ------------------------------------------
Vdd     vdd_src   0         pwl(0 0 1u {vdd})
Rdd     vdd_src   vdd_r     0.1
Ldd     vdd_r     vdd       1n
Vddl    vddl_src  0         pwl(0 0 1u {vddl})
Rddl    vddl_src  vddl_r    0.1
Lddl    vddl_r    vddl      1n

*---- en held high, boost held low ---------------------------------------------
* en is tied to the logic supply, so it rises with the ramp.
Ven     en_src    0         pwl(0 0 1u {vddl})
Ren     en_src    en        50
Vbst    boost_src 0         0
Rbst    boost_src boost     50

*---- gain mode ----------------------------------------------------------------------
.param gain_lo_on = 0
Vgl     gain_src  0         {gain_lo_on*vddl}
Rgl     gain_src  gain_lo   50

*---- receiver reference -------------------------------------------------------
* The receiver's bias generator hangs from vdd and comes up with it.
Gref    vdd       iref      ref_on    0         150u
Rref    vdd       iref      100meg
Cref    vdd       iref      0.2p
Vref    ref_on    0         pwl(0 0 1u 1)

*---- ports --------------------------------------------------------------------
Rsrc    rfin      0         50
Cload   rfout     0         50f
Rload   rfout     0         50

*---- stage currents at 3 us ---------------------------------------------------
* Each stage current is the current in its emitter coil.
.control
tran 1n 3u 0 2n
meas tran coil1_a find i(l.xdut.xle1.l1) at=3u
meas tran coil2_a find i(l.xdut.xle2.l1) at=3u
let istage1_ma = coil1_a*1e3
let istage2_ma = coil2_a*1e3
echo "istage1_ma = $&istage1_ma"
echo "istage2_ma = $&istage2_ma"
.endc
.end
