* timer_model.sp  Booster timer co-simulated with the behavioural model
*===============================================================================
* timer_model.sp  Booster timer driving the behavioural model
*===============================================================================

* The deck runs in the timer bench's own folder, which holds the d_cosim
* library built from rtl/ and the model compiled from model/ by rtl/Makefile.
* measure/timer.py judges the waveforms it writes.

*---- bench parameters -----------------------------------------------------------
.param vddl  = 1.2
.param fin   = 18G
.param pin   = -40                                ; dBm available from 50 ohm
.param vemf  = {sqrt(8*50*1e-3*10**(pin/10))}     ; source EMF, peak
.param tclk  = 5n
.param tedge = 100p

.option reltol=1e-4 method=gear

*---- clock with two stops ---------------------------------------------------------
* Three pulse trains in series. The first ends after the edge at 825 ns, the
* second runs from 930 to 985 ns and the third from 1040 ns on, so the clock
* stands low for 100 ns during a boost and for 50 ns after done.
Vclk1   clk_a     0         pulse(0 {vddl} 0    {tedge} {tedge} {tclk/2-tedge} {tclk} 166)
Vclk2   clk_b     clk_a     pulse(0 {vddl} 930n {tedge} {tedge} {tclk/2-tedge} {tclk} 12)
Vclk3   clk_src   clk_b     pulse(0 {vddl} 1040n {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk    clk_src   clk       50

*---- enable sequence --------------------------------------------------------------
* Clock edges start at multiples of 5 ns, and each en edge below is where its
* ramp starts.
*   5.2 to 215.2      0.2 ns after an edge, gain settles
*   259.8 to 469.8    0.2 ns before an edge, gain settles
*   490.2 to 520.5    dropped during boost, 0.5 ns after an edge
*   540.2 to 610.2    enabled again
*   630.2 to 656.0    3 ns low pulse during boost
*   659.0 to 721.0    3 ns low pulse after done
*   724.0 to 790.2
*   810.2 to 1090.2   clock stops during boost and after done
Ven     en_src    0         pwl(0 0
+                               5.2n 0    5.3n {vddl}  215.2n {vddl}  215.3n 0
+                             259.8n 0  259.9n {vddl}  469.8n {vddl}  469.9n 0
+                             490.2n 0  490.3n {vddl}  520.5n {vddl}  520.6n 0
+                             540.2n 0  540.3n {vddl}  610.2n {vddl}  610.3n 0
+                             630.2n 0  630.3n {vddl}  656.0n {vddl}  656.1n 0
+                             659.0n 0  659.1n {vddl}  721.0n {vddl}  721.1n 0
+                             724.0n 0  724.1n {vddl}  790.2n {vddl}  790.3n 0
+                             810.2n 0  810.3n {vddl} 1090.2n {vddl} 1090.3n 0)
Ren     en_src    en        50

*---- booster timer ----------------------------------------------------------------
* Both input bridges have the same delay, so the phase of en against clk is kept.
aadc    [clk en]        [clk_d en_d]  adc
atimer  [clk_d en_d]    [boost_d]     timer
adac    [boost_d]       [boost]       dac
.model adc   adc_bridge  in_low={0.3*vddl} in_high={0.7*vddl} rise_delay=10p fall_delay=10p
.model timer d_cosim     simulation="./cosim/booster_timer_cosim.so" delay=100p
.model dac   dac_bridge  out_low=0 out_high={vddl} out_undef=0 input_load=1f t_rise=100p t_fall=100p

*---- model, tone and load ---------------------------------------------------------
* The model keeps its default parameters, so the bench follows model/.
Nlna    rfin      rfout     en        boost     0         bigbandlna
.model bigbandlna bigbandlna_model

Vrf     rf_src    0         sin(0 {vemf} {fin})
Rrf     rf_src    rfin      50
Rload   rfout     0         50
Cload   rfout     0         50f

*---- run ----------------------------------------------------------------------------
* The tone sets a uniform grid of 20 points a cycle. The step carries twelve
* digits, because a rounded one clips the last step of the grid, and wrdata
* writes twelve, because nine leave steps near 1 us uneven by 0.4 %.
.control
pre_osdi bigbandlna.osdi
option interp
set wr_singlescale
set wr_vecnames
set numdgt = 12
set norefvalue
save v(clk) v(en) v(boost) v(rfout) v(rf_src)
tran 2.77777777778p 1110n 0 2.77777777778p
wrdata timer_model_waves.txt v(clk) v(en) v(boost) v(rfout) v(rf_src)
echo "timer_model: run complete"
.endc
.end
