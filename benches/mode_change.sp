* mode_change.sp  Gain envelope through gain_lo up and down while receiving
*===============================================================================
* mode_change.sp  Gain envelope through both mode changes while receiving
*===============================================================================

.include ../circuit/bigbandlna.sp

* KLU cuts the run time of this transient on the extracted blocks by a tenth
* to a fifth, with the same figures; the deck runs no .noise, which KLU breaks.
* Its operating point, with the amplifier on, converged at every corner with
* gmin stepped by the default factor of 10, and failed at slow by 5.
.options klu

*---- bench parameters -----------------------------------------------------------
.param fin   = 18G
.param pin   = -40                                ; dBm available from 50 ohm
.param vemf  = {sqrt(8*50*1e-3*10**(pin/10))}     ; source EMF, peak
.param tedge = 100p
.param tup   = 40n
.param tdown = 160n
.param tstop = 280n
.param lsup  = 1n

Xdut    rfin  rfout  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna

*---- supplies -------------------------------------------------------------------
Vdd     vdd_src   0         {vdd}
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
* gain_lo rises at tup and falls at tdown, with the edges of the 1.2 V logic.
Vgl     gain_src  0         pwl(0 0 {tup} 0 {tup+tedge} {vddl} {tdown} {vddl} {tdown+tedge} 0)
Rgl     gain_src  gain_lo   50

*---- tone and load ----------------------------------------------------------------
Vrf     rf_src    0         sin(0 {vemf} {fin})
Rrf     rf_src    rfin      50
Rload   rfout     0         50
Cload   rfout     0         50f

.csparam fin={fin} tup={tup} tdown={tdown} tedge={tedge} tstop={tstop}

*---- gain envelope ----------------------------------------------------------------
* The envelope is that of the supply-step bench: 20 points a cycle, mixed
* with cos and sin and summed over sliding windows of four whole cycles. The
* high gain settles before tup and the low gain before tdown; the gain at the
* end of each mode, the mean over its last 10 ns, is the new settled gain of
* the change before it. The time to within 1 dB counts from the edge to the
* last window whose gain lies more than 1 dB from that settled gain. casc and
* the output stage's cascode base are judged raw against their means before
* tup.
.control
option interp
save v(rfout) v(rf_src) v(xdut.casc) v(xdut.xcore.cb2) v(xdut.casc_lo)
let per     = 20
let window  = 4*per
let tstep   = 1/(per*fin)
tran 2.777778p $&tstop 0 2.777778p

* envelope of output and source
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
let win_oi  = sum_oi[window,last] - sum_oi[0,head]
let win_oq  = sum_oq[window,last] - sum_oq[0,head]
let win_si  = sum_si[window,last] - sum_si[0,head]
let win_sq  = sum_sq[window,last] - sum_sq[0,head]
let amp_out = sqrt(win_oi*win_oi + win_oq*win_oq) + 1e-20
let amp_src = sqrt(win_si*win_si + win_sq*win_sq)
let gain    = 20*log10(2*amp_out/amp_src)
let ends    = time[window,last]
let mid     = ends - window*tstep/2

* settled gain at the end of each mode
let high_0  = (mid gt 10n) * (ends lt tup)
let low_end = (mid gt tdown-10n) * (ends lt tdown)
let high_end = mid gt tstop-10n
let high_db = mean(gain*high_0)/mean(high_0)
let low_db  = mean(gain*low_end)/mean(low_end)
let high_after_db = mean(gain*high_end)/mean(high_end)
let step_db = high_db - low_db

* time to within 1 dB of the new gain
let after_up = (ends gt tup) * (ends le tdown)
let after_dn = ends gt tdown
let out_up  = (abs(gain - low_db) gt 1) * after_up
let out_dn  = (abs(gain - high_after_db) gt 1) * after_dn
let to_low_ns  = max(0, (vecmax(out_up*ends) - tup)*1e9)
let to_high_ns = max(0, (vecmax(out_dn*ends) - tdown)*1e9)
let mode_change_ns = max(to_low_ns, to_high_ns)

* casc and cb2 through both changes
let before  = (time gt 10n) * (time lt tup)
let casc_0  = mean(v(xdut.casc)*before)/mean(before)
let cb2_0   = mean(v(xdut.xcore.cb2)*before)/mean(before)
let later   = time gt tup
let casc_move_mv = vecmax(abs(v(xdut.casc) - casc_0)*later)*1e3
let cb2_move_mv  = vecmax(abs(v(xdut.xcore.cb2) - cb2_0)*later)*1e3
let bias_move_mv = max(casc_move_mv, cb2_move_mv)
let casc_lo_low_v = mean(v(xdut.casc_lo)*((time gt tdown-10n)*(time lt tdown)))/mean((time gt tdown-10n)*(time lt tdown))

echo "to low gain within 1 dB after $&to_low_ns ns, to high gain after $&to_high_ns ns"
print high_db low_db high_after_db step_db mode_change_ns to_low_ns to_high_ns
print casc_move_mv cb2_move_mv bias_move_mv casc_0 casc_lo_low_v
.endc
.end
