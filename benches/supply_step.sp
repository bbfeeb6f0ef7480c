* supply_step.sp  Gain envelope through supply steps while receiving
*===============================================================================
* supply_step.sp  Gain envelope through supply steps while receiving
*===============================================================================

.include ../circuit/bigbandlna.sp

* No KLU here: with it the operating point failed at slow_cold in low gain.

*---- bench parameters -----------------------------------------------------------
.param fin   = 18G
.param pin   = -40                                ; dBm available from 50 ohm
.param vemf  = {sqrt(8*50*1e-3*10**(pin/10))}     ; source EMF, peak
.param dvdd  = 50m
.param tedge = 100p
.param tup   = 20n
.param tdown = 120n
.param tstop = 220n
.param lsup  = 1n

Xdut    rfin  rfout  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna

*---- supplies -------------------------------------------------------------------
* The bench supply of the fixture, with vdd stepped up and back down.
Vdd     vdd_src   0         pwl(0 {vdd} {tup} {vdd} {tup+tedge} {vdd+dvdd}
+                               {tdown} {vdd+dvdd} {tdown+tedge} {vdd})
Rdd     vdd_src   vdd_r     0.1
Ldd     vdd_r     vdd       {lsup}
Vddl    vddl_src  0         {vddl}
Rddl    vddl_src  vddl_r    0.1
Lddl    vddl_r    vddl      {lsup}

*---- receiver reference ---------------------------------------------------------
Gref    vdd       iref      ref_on    0         150u
Rref    vdd       iref      100meg
Cref    vdd       iref      0.2p
Vref    ref_on    0         1

*---- en held high, boost held low ------------------------------------------------
Ven     en_src    0         {vddl}
Ren     en_src    en        50
Vbst    boost_src 0         0
Rbst    boost_src boost     50

*---- gain mode ----------------------------------------------------------------------
.param gain_lo_on = 0
Vgl     gain_src  0         {gain_lo_on*vddl}
Rgl     gain_src  gain_lo   50

*---- tone and load ----------------------------------------------------------------
Vrf     rf_src    0         sin(0 {vemf} {fin})
Rrf     rf_src    rfin      50
Rload   rfout     0         50
Cload   rfout     0         50f

.csparam fin={fin} tup={tup} tdown={tdown} tedge={tedge} tstop={tstop}

*---- gain envelope ----------------------------------------------------------------
* The envelope is that of the wake bench: output and source EMF on a uniform
* grid of 20 points a cycle, mixed with cos and sin, summed over sliding
* windows of four whole cycles. The stage currents (emitter coil currents) are
* averaged over the same windows, which removes the tone from them.
* The settled gain and currents are the means from 10 ns to the up step.
* excursion_db is the largest distance of the gain from the settled gain over
* every window that ends after the up step begins. Windows that hold part of
* an edge are left out, because the step itself reaches rfout through Cout and
* its 18 GHz content reads as gain there, not as a change of the amplifier.
.control
option interp
save v(rfout) v(rf_src) i(l.xdut.xle1.l1) i(l.xdut.xle2.l1)
let per     = 20
let window  = 4*per
let tstep   = 1/(per*fin)
tran 2.777778p $&tstop 0 2.777778p

* envelope of output, source and stage currents
let points  = length(time)
let last    = points - 1
let head    = last - window
let out_i   = v(rfout)*cos(2*pi*fin*time)
let out_q   = v(rfout)*sin(2*pi*fin*time)
let src_i   = v(rf_src)*cos(2*pi*fin*time)
let src_q   = v(rf_src)*sin(2*pi*fin*time)
let count   = vector(points) + 1
let sum_oi  = avg(out_i)*count
let sum_oq  = avg(out_q)*count
let sum_si  = avg(src_i)*count
let sum_sq  = avg(src_q)*count
let sum_i1  = avg(i(l.xdut.xle1.l1))*count
let sum_i2  = avg(i(l.xdut.xle2.l1))*count
let win_oi  = sum_oi[window,last] - sum_oi[0,head]
let win_oq  = sum_oq[window,last] - sum_oq[0,head]
let win_si  = sum_si[window,last] - sum_si[0,head]
let win_sq  = sum_sq[window,last] - sum_sq[0,head]
let amp_out = sqrt(win_oi*win_oi + win_oq*win_oq) + 1e-20
let amp_src = sqrt(win_si*win_si + win_sq*win_sq)
let gain    = 20*log10(2*amp_out/amp_src)
let stage1  = (sum_i1[window,last] - sum_i1[0,head])/window
let stage2  = (sum_i2[window,last] - sum_i2[0,head])/window

* settled values before the up step
let mid     = time[window,last] - window*tstep/2
let start   = mid - window*tstep/2
let before  = (mid gt 10n) * (time[window,last] lt tup)
let settled = mean(gain*before)/mean(before)
let i1_0    = mean(stage1*before)/mean(before)
let i2_0    = mean(stage2*before)/mean(before)

* largest distances after the steps, edges left out
let edge_up   = (time[window,last] gt tup) * (start lt tup+tedge)
let edge_down = (time[window,last] gt tdown) * (start lt tdown+tedge)
let after_up  = (time[window,last] gt tup) * (time[window,last] le tdown) * (1 - edge_up)
let after_dn  = (time[window,last] gt tdown) * (1 - edge_down)
let error     = abs(gain - settled)
let up_db     = vecmax(error*after_up)
let down_db   = vecmax(error*after_dn)
let excursion_db = max(up_db, down_db)
let jump1     = abs(stage1/i1_0 - 1)*(after_up + after_dn)
let jump2     = abs(stage2/i2_0 - 1)*(after_up + after_dn)
let stage1_jump_pct = vecmax(jump1)*100
let stage2_jump_pct = vecmax(jump2)*100
let gain_db   = settled

* time to within 1 dB, gain at the end of each interval
let out_up    = (error gt 1) * after_up
let out_dn    = (error gt 1) * after_dn
let recover_up    = max(0, (vecmax(out_up*mid) - tup)*1e9)
let recover_down  = max(0, (vecmax(out_dn*mid) - tdown)*1e9)
let end_up    = (mid gt tdown-10n) * (time[window,last] lt tdown)
let end_dn    = mid gt tstop-10n
let residue_db = max(abs(mean(gain*end_up)/mean(end_up) - settled), abs(mean(gain*end_dn)/mean(end_dn) - settled))
echo "up step: $&up_db dB, within 1 dB after $&recover_up ns"
echo "down step: $&down_db dB, within 1 dB after $&recover_down ns"
print gain_db excursion_db stage1_jump_pct stage2_jump_pct residue_db
.endc
.end
