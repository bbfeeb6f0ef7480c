* stress.sp  Collector-emitter overstress through power-down, wake and ramps
*===============================================================================
* stress.sp  Highest HBT collector-emitter and reverse base-emitter voltage in every mode
*===============================================================================

.include ../circuit/bigbandlna.sp

* KLU cuts the run time of this transient on the extracted blocks by a tenth
* to a fifth, with the same figures; the deck runs no .noise, which KLU breaks.
* With KLU the power-down operating point of the wake, power-down and stress
* benches failed at some crossings of the specification's ranges with gmin
* stepped by the default factor of 10; stepped by 5 it converged at every
* corner and crossing.
.options klu gminfactor=5

.param tclk = 5n

Xdut    rfin  rfout  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna

*---- supplies with ramps ------------------------------------------------------------
* vdd falls and rises over 1 us each, once with en high (5.0 to 7.0 us) and
* once with en low (8.0 to 10.0 us). vddl follows with the same edges.
Vdd     vdd_src   0         pwl(0 {vdd} 5u {vdd} 6u 0 7u {vdd} 8u {vdd} 9u 0 10u {vdd})
Rdd     vdd_src   vdd_r     0.1
Ldd     vdd_r     vdd       1n
Vddl    vddl_src  0         pwl(0 {vddl} 5u {vddl} 6u 0 7u {vddl} 8u {vddl} 9u 0 10u {vddl})
Rddl    vddl_src  vddl_r    0.1
Lddl    vddl_r    vddl      1n

*---- enable sequence --------------------------------------------------------------
* Power-down to 0.5 us; en rises 0.2 ns after a clk edge and stays 1.2 us;
* off 1.3 us; en rises 0.2 ns before a clk edge, drops after 30 ns during
* boost and rises again 0.5 us later; on through the first ramp; off from
* 7.5 us through the second ramp. Clock and enable swing to vddl, and the
* reference collapses with vdd like the receiver's generator it stands for.
Vclkp   clk_pat   0         pulse(0 1 0 100p 100p {tclk/2-100p} {tclk})
Venp    en_pat    0         pwl(0 0 500.2n 0 500.3n 1 1700.2n 1 1700.3n 0
+                               2999.8n 0 2999.9n 1 3029.8n 1 3029.9n 0
+                               3529.8n 0 3529.9n 1 7500n 1 7500.1n 0)
Vrefp   ref_on    0         pwl(0 0 500.2n 0 502.2n 1 1700.2n 1 1702.2n 0
+                               2999.8n 0 3001.8n 1 3029.8n 1 3031.8n 0
+                               3529.8n 0 3531.8n 1 7500n 1 7502n 0)
Bclk    clk_src   0         v = v(vddl_src)*v(clk_pat)
Rclk    clk_src   clk       50
Ben     en_src    0         v = v(vddl_src)*v(en_pat)
Ren     en_src    en        50
Bref    vdd       iref      i = 150u*v(ref_on)*tanh(max(v(vdd)-v(iref), 0)/0.2)
Rref    vdd       iref      100meg
Cref    vdd       iref      0.2p

*---- gain mode ------------------------------------------------------------------------
* High gain through the first enable, low gain from 1.2 us through power-down,
* the second enable and its boost, high again at 4.5 us, low from 4.8 us
* through the ramps with en high, and high from 7.0 us through the ramps
* with en low. gain_lo swings to vddl with the logic.
Vglp    gain_pat  0         pwl(0 0 1200n 0 1200.1n 1 4500n 1 4500.1n 0
+                               4800n 0 4800.1n 1 7000n 1 7000.1n 0)
Bgl     gain_src  0         v = v(vddl_src)*v(gain_pat)
Rgl     gain_src  gain_lo   50

*---- booster timer ----------------------------------------------------------------
aadc    [clk en]  [clk_d en_d]  adc
atimer  [clk_d en_d]  [boost_d]  timer
adac    [boost_d] [boost]   dac
.model adc   adc_bridge  in_low={0.3*vddl} in_high={0.7*vddl} rise_delay=10p fall_delay=10p
.model timer d_cosim     simulation="$ROOT/build/cosim/booster_timer_cosim.so" delay=100p
.model dac   dac_bridge  out_low=0 out_high={vddl} out_undef=0 input_load=1f t_rise=100p t_fall=100p

*---- signal ports -------------------------------------------------------------------
Rsrc    rfin      0         50
Rload   rfout     0         50
Cload   rfout     0         50f

.control
tran 0.1n 10.5u 0 1n

*---- collector-emitter voltage of every npn13G2 ------------------------------------
let vce_q1    = v(xdut.xcore.m1)     - v(xdut.e1)
let vce_q2    = v(xdut.c1)           - v(xdut.xcore.m1)
let vce_q3    = v(xdut.xcore.m2)     - v(xdut.e2)
let vce_q4    = v(xdut.c2)           - v(xdut.xcore.m2)
let vce_qd1   = v(iref)              - v(xdut.xbias.refc)
let vce_qref  = v(xdut.xbias.refc)   - v(xdut.xbias.refe)
let vce_qd2   = v(xdut.vdda)         - v(xdut.xbias.hcol)
let vce_qh    = v(xdut.xbias.hcol)   - v(xdut.bline)
let vce_qd2r  = v(xdut.vdda)         - v(xdut.xbias.hcol)
let vce_qcm   = v(xdut.xbias.cmc)    - v(xdut.xbias.cme)
let vce_qd3   = v(xdut.pgate)        - v(xdut.xbias.cmc)
let vce_qr    = v(xdut.casc)         - v(xdut.half)
let vce_qp1   = v(xdut.xboost.pd0)   - v(xdut.xboost.pd1)
let vce_qp2   = v(xdut.xboost.pd1)
let vce_q2s   = v(xdut.s1)           - v(xdut.xcore.m1)
let vce_qg    = v(xdut.casc_lo)      - v(xdut.xgain.half_buf)

*---- reverse base-emitter voltage of every npn13G2 ----------------------------------
* Emitter minus base; a diode-connected device reads the negative of its
* collector-emitter voltage.
let vbr_q1    = v(xdut.e1)           - v(xdut.xcore.b1)
let vbr_q2    = v(xdut.xcore.m1)     - v(xdut.xcore.cb1)
let vbr_q2s   = v(xdut.xcore.m1)     - v(xdut.xcore.cbs)
let vbr_q3    = v(xdut.e2)           - v(xdut.xcore.b2)
let vbr_q4    = v(xdut.xcore.m2)     - v(xdut.xcore.cb2)
let vbr_qd1   = -vce_qd1
let vbr_qref  = v(xdut.xbias.refe)   - v(xdut.xbias.refb)
let vbr_qd2   = -vce_qd2
let vbr_qh    = v(xdut.bline)        - v(iref)
let vbr_qd2r  = v(xdut.xbias.hcol)   - v(xdut.xbias.hcol)
let vbr_qcm   = v(xdut.xbias.cme)    - v(xdut.xbias.cmb)
let vbr_qd3   = -vce_qd3
let vbr_qr    = -vce_qr
let vbr_qp1   = -vce_qp1
let vbr_qp2   = -vce_qp2
let vbr_qg    = -vce_qg

let vce_max_v = 0
set vce_device = none
let vbe_rev_max_v = 0
set vbr_device = none
foreach device q1 q2 q2s q3 q4 qd1 qref qd2 qd2r qh qcm qd3 qr qp1 qp2 qg
  meas tran peak_$device max vce_$device
  if peak_$device > vce_max_v
    let vce_max_v = peak_$device
    set vce_device = $device
  end
  meas tran reverse_$device max vbr_$device
  if reverse_$device > vbe_rev_max_v
    let vbe_rev_max_v = reverse_$device
    set vbr_device = $device
  end
end
echo "highest collector-emitter voltage on $vce_device"
echo "highest reverse base-emitter voltage on $vbr_device"
print vce_max_v vbe_rev_max_v
.endc
.end
