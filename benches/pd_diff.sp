* pd_diff.sp  Supply current in power-down, differential amplifier
*===============================================================================
* pd_diff.sp  Power-down current of the differential amplifier
*===============================================================================

.include ../circuit/bigbandlna_diff.sp
.include fixture.sp
.include $ROOT/build/timer/booster_timer_cells.sp

.param tclk = 5n

Xdut    rfin  rfoutp  rfoutn  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna_diff
Xtimer  clk   en     boost  vddl  0  booster_timer

*---- en low, reference off, clock running -------------------------------------------
* The timer is included as its synthesised standard cells on vddl, because a
* cell that still sees the clock draws supply current in power-down. The
* current is averaged over the 100 clock cycles from 0.5 to 1 us.
Ven     en_src    0         0
Ren     en_src    en        50
Vref    ref_on    0         0
Vclk    clk_src   0         pulse(0 {vddl} 0 100p 100p {tclk/2-100p} {tclk})
Rclk    clk_src   clk       50

Rsrc    rfin      0         50
Cloadp  rfoutp    0         50f
Rloadp  rfoutp    0         50
Cloadn  rfoutn    0         50f
Rloadn  rfoutn    0         50

.control
tran 1n 1u
let isup = -(i(Vdd) + i(Vddl))*1e6
meas tran ipd_ua avg isup from=0.5u to=1u
.endc
.end
