Cubic amplifier driven like the single-tone bench
*===============================================================================
* tone_polynomial.sp  Known cubic at three levels of an 18 GHz tone
*===============================================================================

.param fin  = 18G
.param pin  = -42                                 ; dBm available from 50 ohm
.param vemf = {sqrt(8*50*1e-3*10**(pin/10))}      ; source EMF, peak
.param a1   = 6
.param a3   = -900                                ; IIP3 of -10.51 dBm

* The project's own simulator options. At the default reltol of 1e-3 the
* fundamental was off by about 1e-4, against a cubic term of 1e-3 to 1e-2.
.option reltol=1e-4 method=gear

*---- source and matched input -------------------------------------------------
Vrf     rf_src    0         sin(0 {vemf} {fin})
Rrf     rf_src    rfin      50
Rin     rfin      0         50

*---- amplifier and mixer load -------------------------------------------------
* The cube is written as a product, because ngspice's ^ and pow() take the
* magnitude of a negative base, which would make the term even.
Bamp    rfout     0         v = {a1}*v(rfin) + {a3}*v(rfin)*v(rfin)*v(rfin)
Rload   rfout     0         50
Cload   rfout     0         50f

.control
option interp
set wr_singlescale
set wr_vecnames
save v(rfout) v(rf_src)
let run = 0
foreach level -42 -37 -32
  let run = run + 1
  alterparam pin = $level
  reset
  tran 1.38888888889p 2n 0 1.38888888889p
  wrdata tone_{$&run}.txt v(rfout) v(rf_src)
end
.endc
.end
