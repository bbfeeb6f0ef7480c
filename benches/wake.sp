* wake.sp  Wake-up from power-down with the booster timer co-simulated
*===============================================================================
* wake.sp  Enable to settled gain, timer co-simulated
*===============================================================================

.include ../circuit/bigbandlna.sp

* KLU cuts the run time of this transient on the extracted blocks by a tenth
* to a fifth, with the same figures; the deck runs no .noise, which KLU breaks.
* With KLU the power-down operating point of the wake, power-down and stress
* benches failed at some crossings of the specification's ranges with gmin
* stepped by the default factor of 10; stepped by 5 it converged at every
* corner and crossing.
.options klu gminfactor=5
.include fixture.sp

*---- bench parameters -----------------------------------------------------------
.param fin   = 18G
.param pin   = -40                                ; dBm available from 50 ohm
.param vemf  = {sqrt(8*50*1e-3*10**(pin/10))}     ; source EMF, peak
.param tclk  = 5n
.param ten   = 5.2n                               ; 0.2 ns after a clk edge, 4.8n set by the configuration

Xdut    rfin  rfout  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna

*---- clock, enable and reference --------------------------------------------------
Vclk    clk_src   0         pulse(0 {vddl} 0 100p 100p {tclk/2-100p} {tclk})
Rclk    clk_src   clk       50
Ven     en_src    0         pulse(0 {vddl} {ten} 100p 100p 1 2)
Ren     en_src    en        50
Vref    ref_on    0         pulse(0 1 {ten} 2n 2n 1 2)

*---- booster timer ----------------------------------------------------------------
* Both bridges have the same delay, so the phase of en against clk is kept.
aadc    [clk en]  [clk_d en_d]  adc
atimer  [clk_d en_d]  [boost_d]  timer
adac    [boost_d] [boost]   dac
.model adc   adc_bridge  in_low={0.3*vddl} in_high={0.7*vddl} rise_delay=10p fall_delay=10p
.model timer d_cosim     simulation="$ROOT/build/cosim/booster_timer_cosim.so" delay=100p
.model dac   dac_bridge  out_low=0 out_high={vddl} out_undef=0 input_load=1f t_rise=100p t_fall=100p

*---- tone and load ----------------------------------------------------------------
Vrf     rf_src    0         sin(0 {vemf} {fin})
Rrf     rf_src    rfin      50
Rload   rfout     0         50
Cload   rfout     0         50f

.csparam fin={fin} vemf={vemf} vddl={vddl}

*---- gain envelope ----------------------------------------------------------------
* The output and the source EMF are saved on a uniform grid of 20 points a
* cycle and mixed with cos and sin of the tone. Running sums over a sliding
* window of four whole cycles give both amplitudes, and the gain is the output
* amplitude over half the EMF amplitude, the available amplitude. Measuring the
* EMF on the same grid cancels the loss of the grid's linear interpolation.
* wake_ns runs from en to the last window outside 1 dB of the mean gain from
* 250 to 300 ns, and drift_db is how far the mean from 200 to 250 ns lies
* from it, to show a slow tail. overshoot_db is the largest gain above the
* settled gain once the envelope has first come within 1 dB of it. A boost
* that never ends voids the run, because its measure fails and is used again.
* The envelope (window middle and gain) goes to wake_envelope.txt for the
* plots.
*
* Each en phase is its own run, so the two phases run side by side: the
* configuration runs this deck at ten = 5.2n, 0.2 ns after a clk edge, and
* again at 4.8n, 0.2 ns before one.
.csparam ten={ten} tclk={tclk}

.control
option interp
set wr_singlescale
set wr_vecnames
save v(rfout) v(rf_src) v(en) v(boost)
let per     = 20
let window  = 4*per
let tstep   = 1/(per*fin)
tran 2.777778p 300n 0 2.777778p

*---- envelope of output and source ------------------------------------------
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

*---- settled gain, wake time and overshoot ------------------------------------
let mid     = time[window,last] - window*tstep/2
let late    = mid gt 250n
let final   = mean(gain*late)/mean(late)
let before  = (mid gt 200n) * (mid le 250n)
let outside = abs(gain - final) gt 1
let entered = avg(1 - outside)*count[0,last-window] gt 0
meas tran t_en when v(en)={vddl/2} rise=1
meas tran t_boost_end when v(boost)={vddl/2} fall=1
let wake_ns      = (vecmax(outside*mid) - t_en)*1e9
let gain_db      = final
let drift_db     = abs(mean(gain*before)/mean(before) - final)
let overshoot_db = vecmax((gain - final)*entered)
let boost_ns     = (t_boost_end - t_en)*1e9

*---- envelope for the plots ---------------------------------------------------
* wrdata writes the plot's scale beside each vector, so mid is made the scale
* for the write and time is put back at once.
setscale mid
wrdata wake_envelope.txt gain
setscale time

let offset = ten - tclk*floor(ten/tclk)
if offset < tclk/2
  echo "en after a clk edge: boost $&boost_ns ns, wake $&wake_ns ns, gain $&gain_db dB, overshoot $&overshoot_db dB"
else
  echo "en before a clk edge: boost $&boost_ns ns, wake $&wake_ns ns, gain $&gain_db dB, overshoot $&overshoot_db dB"
end
print wake_ns gain_db drift_db overshoot_db
.endc
.end
