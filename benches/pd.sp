* pd.sp  Supply current in power-down
*===============================================================================
* pd.sp  Power-down current of the amplifier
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
.include $ROOT/build/timer/booster_timer_cells.sp

.param tclk = 5n

Xdut    rfin  rfout  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna
Xtimer  clk   en     boost  vddl  0  booster_timer

*---- en low, reference off, clock running -------------------------------------------
* The timer is included as its synthesised standard cells on vddl, because a
* cell that still sees the clock draws supply current in power-down. The
* current is averaged over the 40 clock cycles from 0.2 to 0.4 us. At tt,
* fast and slow_cold (85 C) the averages over 0.2 to 0.3 us and 0.3 to
* 0.5 us were within 1 % of that over 0.5 to 1 us.
Ven     en_src    0         0
Ren     en_src    en        50
Vref    ref_on    0         0
Vclk    clk_src   0         pulse(0 {vddl} 0 100p 100p {tclk/2-100p} {tclk})
Rclk    clk_src   clk       50

Rsrc    rfin      0         50
Cload   rfout     0         50f
Rload   rfout     0         50

.control
tran 1n 0.4u
let isup = -(i(Vdd) + i(Vddl))*1e6
meas tran ipd_ua avg isup from=0.2u to=0.4u
.endc
.end
