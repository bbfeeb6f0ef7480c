* settle.sp  Stage currents after enable, timer co-simulated
*===============================================================================
* settle.sp  Stage currents after enable for the model's time constants
*===============================================================================

.include ../circuit/bigbandlna.sp
.include fixture.sp

*---- bench parameters -----------------------------------------------------------
.param tclk  = 5n
.param ten   = 5.2n                               ; 0.2 ns after a clk edge

Xdut    rfin  rfout  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna

*---- clock, enable and reference --------------------------------------------------
Vclk    clk_src   0         pulse(0 {vddl} 0 100p 100p {tclk/2-100p} {tclk})
Rclk    clk_src   clk       50
Ven     en_src    0         pulse(0 {vddl} {ten} 100p 100p 1 2)
Ren     en_src    en        50
Vref    ref_on    0         pulse(0 1 {ten} 2n 2n 1 2)

*---- booster timer ----------------------------------------------------------------
aadc    [clk en]  [clk_d en_d]  adc
atimer  [clk_d en_d]  [boost_d]  timer
adac    [boost_d] [boost]   dac
.model adc   adc_bridge  in_low={0.3*vddl} in_high={0.7*vddl} rise_delay=10p fall_delay=10p
.model timer d_cosim     simulation="$ROOT/build/cosim/booster_timer_cosim.so" delay=100p
.model dac   dac_bridge  out_low=0 out_high={vddl} out_undef=0 input_load=1f t_rise=100p t_fall=100p

*---- ports ------------------------------------------------------------------------
Rsrc    rfin      0         50
Rload   rfout     0         50
Cload   rfout     0         50f

*---- stage currents ---------------------------------------------------------------
* Each stage current is the current in its emitter coil. No tone is applied,
* so the step can be longer than the wake bench's, but a 100 ps step stopped
* with "timestep too small" in the bias helper at slow_cold, and 20 ps
* runs. The run ends at 200 ns, well after the wake bench's settled window
* starts.
.control
option interp
set wr_singlescale
set wr_vecnames
save v(en) v(boost) i(l.xdut.xle1.l1) i(l.xdut.xle2.l1)
tran 20p 200n 0 20p
wrdata settle.txt v(en) v(boost) i(l.xdut.xle1.l1) i(l.xdut.xle2.l1)
.endc
.end
