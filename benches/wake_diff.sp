* wake_diff.sp  Wake-up of the differential amplifier with the booster timer co-simulated
*===============================================================================
* wake_diff.sp  Enable to settled differential gain, timer co-simulated
*===============================================================================

.include ../circuit/bigbandlna_diff.sp
.include fixture.sp

*---- bench parameters -----------------------------------------------------------
.param fin     = 18G
.param pin     = -40                              ; dBm available from 50 ohm
.param vemf    = {sqrt(8*50*1e-3*10**(pin/10))}   ; source EMF, peak
.param tclk    = 5n
.param ten     = 5.2n                             ; 0.2 ns after a clk edge
.param settled = 0                                ; 1 for the small-signal run

Xdut    rfin  rfoutp  rfoutn  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna_diff

*---- clock, enable and reference --------------------------------------------------
Vclk    clk_src   0         pulse(0 {vddl} 0 100p 100p {tclk/2-100p} {tclk})
Rclk    clk_src   clk       50
Ven     en_src    0         pulse({settled*vddl} {vddl} {ten} 100p 100p 1 2)
Ren     en_src    en        50
Vref    ref_on    0         pulse({settled} 1 {ten} 2n 2n 1 2)

*---- booster timer ----------------------------------------------------------------
* Both bridges have the same delay, so the phase of en against clk is kept.
aadc    [clk en]  [clk_d en_d]  adc
atimer  [clk_d en_d]  [boost_d]  timer
adac    [boost_d] [boost_tmr]  dac
.model adc   adc_bridge  in_low={0.3*vddl} in_high={0.7*vddl} rise_delay=10p fall_delay=10p
.model timer d_cosim     simulation="$ROOT/build/cosim/booster_timer_cosim.so" delay=100p
.model dac   dac_bridge  out_low=0 out_high={vddl} out_undef=0 input_load=1f t_rise=100p t_fall=100p

*---- boost drive ------------------------------------------------------------------
* The co-simulated timer is not evaluated at the operating point, so its
* output stays low there although the RTL holds boost high until the clock
* has run. The small-signal run does not rely on that. It opens the timer's
* output and holds boost low through 50 ohm, as the static benches do.
Rtmr    boost_tmr boost     {settled ? 1T : 1m}
Vbst    boost_src 0         0
Rbst    boost_src boost     {settled ? 50 : 1T}

*---- tone and load ----------------------------------------------------------------
Vrf     rf_src    0         dc 0 ac {vemf} sin(0 {vemf} {fin})
Rrf     rf_src    rfin      50
Rloadp  rfoutp    0         50
Cloadp  rfoutp    0         50f
Rloadn  rfoutn    0         50
Cloadn  rfoutn    0         50f

.csparam fin={fin} vemf={vemf} vddl={vddl}

.control
option interp
set wr_singlescale
set wr_vecnames
save v(rfoutp) v(rfoutn) v(rf_src) v(en) v(boost)
+    v(iref) v(xdut.vdda) v(xdut.bline) v(xdut.blinep) v(xdut.pgate) v(xdut.casc)
+    v(xdut.e1) v(xdut.c1) v(xdut.e2p) v(xdut.e2n) v(xdut.c2p) v(xdut.c2n)
+    v(xdut.xcore.m1) v(xdut.xcore.m2p) v(xdut.xcore.m2n)
+    v(xdut.xbias.refc) v(xdut.xbias.refe) v(xdut.xbias.hcol) v(xdut.xbias.cmc)
+    v(xdut.xbias.cme) v(xdut.half)
+    v(xdut.xbiasp.irefp) v(xdut.xbiasp.refc) v(xdut.xbiasp.refe) v(xdut.xbiasp.hcol)
+    v(xdut.xboost.pd0) v(xdut.xboost.pd1)
let per     = 20
let window  = 4*per
let tstep   = 1/(per*fin)
tran 2.777778p 150n 0 2.777778p
set wake_plot = $curplot

*---- envelope of output and source ------------------------------------------
* The differential output and the source EMF are taken on the uniform grid
* and mixed with the tone. Sums over a sliding window of four whole cycles
* give both amplitudes. The EMF is measured on the same grid, so the loss of
* the grid's linear interpolation cancels.
let points  = length(time)
let last    = points - 1
let head    = last - window
let out     = v(rfoutp) - v(rfoutn)
let out_i   = out*cos(2*pi*fin*time)
let out_q   = out*sin(2*pi*fin*time)
let src_i   = v(rf_src)*cos(2*pi*fin*time)
let src_q   = v(rf_src)*sin(2*pi*fin*time)
let count   = vector(points) + 1
let sum_oi  = avg(out_i)*count
let sum_oq  = avg(out_q)*count
let sum_si  = avg(src_i)*count
let sum_sq  = avg(src_q)*count
let win_oi  = sum_oi[window,last] - sum_oi[0,head]
let win_oq  = sum_oq[window,last] - sum_oq[0,head]
let win_si  = sum_si[window,last] - sum_si[0,head]
let win_sq  = sum_sq[window,last] - sum_sq[0,head]
let amp_out = sqrt(win_oi*win_oi + win_oq*win_oq) + 1e-20
let amp_src = sqrt(win_si*win_si + win_sq*win_sq)

*---- transducer gain ----------------------------------------------------------
* Power into the 100 ohm differential load over the power available from
* the 50 ohm source, (vdiff^2/100) / ((vemf/2)^2/50) = 2 (vdiff/vemf)^2.
let gain    = 20*log10(sqrt(2)*amp_out/amp_src)
let mid     = time[window,last] - window*tstep/2
let late    = mid gt 140n
let gain_db = mean(gain*late)/mean(late)
meas tran t_en when v(en)={vddl/2} rise=1
meas tran t_boost_end when v(boost)={vddl/2} fall=1
let boost_ns = (t_boost_end - t_en)*1e9

setscale mid
wrdata wake_envelope.txt gain
setscale time

*---- collector-emitter voltage of every npn13G2 ------------------------------------
let vce_q1    = v(xdut.xcore.m1)      - v(xdut.e1)
let vce_q2    = v(xdut.c1)            - v(xdut.xcore.m1)
let vce_q3p   = v(xdut.xcore.m2p)     - v(xdut.e2p)
let vce_q4p   = v(xdut.c2p)           - v(xdut.xcore.m2p)
let vce_q3n   = v(xdut.xcore.m2n)     - v(xdut.e2n)
let vce_q4n   = v(xdut.c2n)           - v(xdut.xcore.m2n)
let vce_qd1   = v(iref)               - v(xdut.xbias.refc)
let vce_qref  = v(xdut.xbias.refc)    - v(xdut.xbias.refe)
let vce_qd2   = v(xdut.vdda)          - v(xdut.xbias.hcol)
let vce_qd2r  = v(xdut.vdda)          - v(xdut.xbias.hcol)
let vce_qh    = v(xdut.xbias.hcol)    - v(xdut.bline)
let vce_qcm   = v(xdut.xbias.cmc)     - v(xdut.xbias.cme)
let vce_qd3   = v(xdut.pgate)         - v(xdut.xbias.cmc)
let vce_qr    = v(xdut.casc)          - v(xdut.half)
let vce_qd1p  = v(xdut.xbiasp.irefp)  - v(xdut.xbiasp.refc)
let vce_qrefp = v(xdut.xbiasp.refc)   - v(xdut.xbiasp.refe)
let vce_qd2p  = v(xdut.vdda)          - v(xdut.xbiasp.hcol)
let vce_qd2rp = v(xdut.vdda)          - v(xdut.xbiasp.hcol)
let vce_qhp   = v(xdut.xbiasp.hcol)   - v(xdut.blinep)
let vce_qp1   = v(xdut.xboost.pd0)    - v(xdut.xboost.pd1)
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

*---- small-signal gain, settled ---------------------------------------------------
* en and ref_on are held at their enabled levels and boost low, which is the
* state the wake-up ends in.
alterparam settled = 1
reset
op
ac lin 1 $&fin $&fin
let vdiff = mag(v(rfoutp) - v(rfoutn))
meas ac vdiff_ac max vdiff
let gain_ac_db = 20*log10(sqrt(2)*vdiff_ac/vemf)
set reference = "$&gain_ac_db"
setplot $wake_plot

*---- wake time, settling and overshoot ----------------------------------------
* overshoot_db is the largest gain above the small-signal gain once the
* envelope has first come within 1 dB of it. Until then the gain is replaced
* by the reference itself, so an envelope that rises from below reads +0, not
* -0. An envelope that never comes within 1 dB leaves overshoot_db unprinted.
let outside = abs(gain - ($reference)) gt 1
let entered = avg(1 - outside)*count[0,last-window] gt 0
let wake_ns = (vecmax(outside*mid) - t_en)*1e9
let settled_error_db = abs(gain_db - ($reference))
let gain_ac_db = $reference
echo "highest collector-emitter voltage on $vce_device"
print gain_ac_db wake_ns gain_db settled_error_db vce_max_v
print boost_ns
if vecmax(entered) > 0
  let overshoot_db = vecmax(gain*entered + ($reference)*(1 - entered)) - ($reference)
  print overshoot_db
else
  echo "envelope never within 1 dB of gain_ac_db"
end
.endc
.end
