* pd_diff.sp  Supply current in power-down, differential amplifier
*===============================================================================
* pd_diff.sp  Power-down current of the differential amplifier
*===============================================================================

.include ../circuit/bigbandlna_diff.sp

* KLU cuts the run time of this transient on the extracted blocks by a tenth
* to a fifth, with the same figures; the deck runs no .noise, which KLU breaks.
* With KLU the power-down operating point of the wake, power-down and stress
* benches failed at some crossings of the specification's ranges with gmin
* stepped by the default factor of 10; stepped by 5 it converged at every
* corner and crossing.
* This deck takes the same setting.
.options klu gminfactor=5
.include fixture.sp
.include $ROOT/build/timer/booster_timer_cells.sp

.param tclk = 5n

Xdut    rfin  rfoutp  rfoutn  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna_diff
Xtimer  clk   en     boost  vddl  0  booster_timer

*---- en low, reference off, clock running -------------------------------------------
* The timer is included as its synthesised standard cells on vddl, because a
* cell that still sees the clock draws supply current in power-down. The
* current is averaged over the 40 clock cycles from 0.2 to 0.4 us, as in
* pd.sp, where the shorter windows were checked against 0.5 to 1 us.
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
tran 1n 0.4u
let isup = -(i(Vdd) + i(Vddl))*1e6
meas tran ipd_ua avg isup from=0.2u to=0.4u
.endc
.end
