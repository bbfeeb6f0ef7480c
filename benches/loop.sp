* loop.sp  Phase margin of the reference and helper loop
*===============================================================================
* loop.sp  Return ratio of the reference and helper loop
*===============================================================================

.include ../circuit/bigbandlna.sp
.include static.sp

.param hold   = 1e-18
.param ref_ac = 1                                   ; test current into iref

Rsrc    rfin      0         50
Cload   rfout     0         50f
Rload   rfout     0         50

Xdut    rfin  rfout  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna

* The loop closes inside the bias block, so it is opened by the impedance
* at the iref pin (Blackman's formula). Holding the bias line at AC ground
* stops every path around the loop and keeps the operating point, so
* T = Z_held / Z_closed - 1. This agrees within a degree with an L/C break
* at the helper's base, whose input impedance is far above the pin's.
Chold   xdut.bline   0      {hold}

.csparam boost_high = {vddl}

*---- return ratio and phase margin --------------------------------------------
* Each of the four cases is its own run, so each operating point is solved
* for one amplifier at a time.
.control
alterparam hold = 1e-18
reset
ac dec 40 1e3 1e11
alterparam hold = 1
reset
ac dec 40 1e3 1e11
alterparam boost_level = $&boost_high
alterparam hold = 1e-18
reset
ac dec 40 1e3 1e11
alterparam hold = 1
reset
ac dec 40 1e3 1e11

* Plots ac1 and ac2 hold boost low, closed and held; ac3 and ac4 boost high.
foreach level 0 1
  if $level = 0
    setplot ac2
    let t_loop = v(iref)/ac1.v(iref) - 1
  else
    setplot ac4
    let t_loop = v(iref)/ac3.v(iref) - 1
  end
  let mag_loop = mag(t_loop)
  let phase_loop = 180/pi*cph(t_loop)
  meas ac fc when mag_loop=1 fall=last
  meas ac ph find phase_loop when mag_loop=1 fall=last

* Self-heating of the reference makes the return ratio negative at low
* frequency, so its phase starts at either -180 or +180 degrees. Fold it
* onto the -180 branch.
  if ph > 0
    let ph = ph - 360
  end
  let margin = 180 + ph
  let crossover = fc/1e6
  if $level = 0
    echo "pm_deg = $&margin"
    echo "fc_mhz = $&crossover"
  else
    echo "pm_boost_deg = $&margin"
    echo "fc_boost_mhz = $&crossover"
  end
end
.endc
.end
