* startup_diff.sp  Stage currents and HBT overstress after a supply ramp with en high
*===============================================================================
* startup_diff.sp  Bias start-up of the differential amplifier
*===============================================================================

.include ../circuit/bigbandlna_diff.sp

Xdut    rfin  rfoutp  rfoutn  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna_diff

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

*---- receiver reference -------------------------------------------------------
* The receiver's bias generator hangs from vdd and comes up with it.
Gref    vdd       iref      ref_on    0         150u
Rref    vdd       iref      100meg
Cref    vdd       iref      0.2p
Vref    ref_on    0         pwl(0 0 1u 1)

*---- ports --------------------------------------------------------------------
Rsrc    rfin      0         50
Cloadp  rfoutp    0         50f
Rloadp  rfoutp    0         50
Cloadn  rfoutn    0         50f
Rloadn  rfoutn    0         50

.control
tran 1n 3u 0 2n

*---- stage currents at 3 us ---------------------------------------------------
* Each stage current is the current in its emitter coil.
meas tran coil1_a find i(l.xdut.xle1.l1) at=3u
meas tran coil2p_a find i(l.xdut.xle2p.l1) at=3u
meas tran coil2n_a find i(l.xdut.xle2n.l1) at=3u
let istage1_ma  = coil1_a*1e3
let istage2p_ma = coil2p_a*1e3
let istage2n_ma = coil2n_a*1e3
echo "istage1_ma = $&istage1_ma"
echo "istage2p_ma = $&istage2p_ma"
echo "istage2n_ma = $&istage2n_ma"

*---- collector-emitter voltage of every npn13G2 ------------------------------------
let vce_q1    = v(xdut.xcore.m1)     - v(xdut.e1)
let vce_q2    = v(xdut.c1)           - v(xdut.xcore.m1)
let vce_q3p   = v(xdut.xcore.m2p)    - v(xdut.e2p)
let vce_q4p   = v(xdut.c2p)          - v(xdut.xcore.m2p)
let vce_q3n   = v(xdut.xcore.m2n)    - v(xdut.e2n)
let vce_q4n   = v(xdut.c2n)          - v(xdut.xcore.m2n)
let vce_qd1   = v(iref)              - v(xdut.xbias.refc)
let vce_qref  = v(xdut.xbias.refc)   - v(xdut.xbias.refe)
let vce_qd2   = v(xdut.vdda)         - v(xdut.xbias.hcol)
let vce_qd2r  = v(xdut.vdda)         - v(xdut.xbias.hcol)
let vce_qh    = v(xdut.xbias.hcol)   - v(xdut.bline)
let vce_qcm   = v(xdut.xbias.cmc)    - v(xdut.xbias.cme)
let vce_qd3   = v(xdut.pgate)        - v(xdut.xbias.cmc)
let vce_qr    = v(xdut.casc)         - v(xdut.half)
let vce_qd1p  = v(xdut.xbiasp.irefp) - v(xdut.xbiasp.refc)
let vce_qrefp = v(xdut.xbiasp.refc)  - v(xdut.xbiasp.refe)
let vce_qd2p  = v(xdut.vdda)         - v(xdut.xbiasp.hcol)
let vce_qd2rp = v(xdut.vdda)         - v(xdut.xbiasp.hcol)
let vce_qhp   = v(xdut.xbiasp.hcol)  - v(xdut.blinep)
let vce_qp1   = v(xdut.xboost.pd0)   - v(xdut.xboost.pd1)
let vce_qp2   = v(xdut.xboost.pd1)

let vce_max_v = 0
set vce_device = none
foreach device q1 q2 q3p q4p q3n q4n qd1 qref qd2 qd2r qh qcm qd3 qr qd1p qrefp qd2p qd2rp qhp qp1 qp2
  meas tran peak_$device max vce_$device
  if peak_$device > vce_max_v
    let vce_max_v = peak_$device
    set vce_device = $device
  end
end
echo "highest collector-emitter voltage on $vce_device"
print vce_max_v
.endc
.end
