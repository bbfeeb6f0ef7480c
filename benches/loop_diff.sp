* loop_diff.sp  Phase margin of both reference and helper loops
*===============================================================================
* loop_diff.sp  Return ratios of the differential amplifier's bias loops
*===============================================================================

.include ../circuit/bigbandlna_diff.sp
.include static.sp

.param hold      = 1e-18
.param hold_pair = 1e-18
.param ref_ac    = 1                                ; test current into iref
.param pair_ac   = 0                                ; test current into irefp

Rsrc    rfin      0         50
Cloadp  rfoutp    0         50f
Rloadp  rfoutp    0         50
Cloadn  rfoutn    0         50f
Rloadn  rfoutn    0         50

Xdut    rfin  rfoutp  rfoutn  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna_diff

*---- loop openings ------------------------------------------------------------
* Each loop closes inside its bias block, so it is opened by the impedance at
* its reference node (Blackman's formula), T = Z_held / Z_closed - 1. Holding
* the bias line at AC ground stops every path around the loop and keeps the
* operating point. The pair's reference node has no pin, so its test current
* comes from a bench source on the inner node. At tt the pair's margins agree
* within 1.1 degrees, and its crossovers within 5 %, with an L/C break at the
* pair helper's base.
Chold   xdut.bline    0     {hold}
Cholp   xdut.blinep   0     {hold_pair}
Ipair   0  xdut.xbiasp.irefp  dc 0 ac {pair_ac}

.csparam boost_high = {vddl}

*---- return ratios --------------------------------------------------------------
* Each loop is driven alone, because the generator's gate carries the first
* loop's test signal on to the pair's reference. Every case is its own run,
* closed then held, so each operating point is solved for one amplifier at a
* time. Plots ac1 to ac4 hold boost low, ac5 to ac8 boost high.
.control
foreach level 0 1
  if $level = 1
    alterparam boost_level = $&boost_high
  end

  alterparam ref_ac = 1
  alterparam pair_ac = 0
  alterparam hold = 1e-18
  reset
  ac dec 40 1e3 1e11
  let z = v(iref)
  alterparam hold = 1
  reset
  ac dec 40 1e3 1e11
  let z = v(iref)
  alterparam hold = 1e-18

  alterparam ref_ac = 0
  alterparam pair_ac = 1
  alterparam hold_pair = 1e-18
  reset
  ac dec 40 1e3 1e11
  let z = v(xdut.xbiasp.irefp)
  alterparam hold_pair = 1
  reset
  ac dec 40 1e3 1e11
  let z = v(xdut.xbiasp.irefp)
  alterparam hold_pair = 1e-18
end

*---- phase margins --------------------------------------------------------------
foreach case 1 2 3 4
  if $case = 1
    setplot ac2
    let t_loop = z/ac1.z - 1
  end
  if $case = 2
    setplot ac4
    let t_loop = z/ac3.z - 1
  end
  if $case = 3
    setplot ac6
    let t_loop = z/ac5.z - 1
  end
  if $case = 4
    setplot ac8
    let t_loop = z/ac7.z - 1
  end
  let mag_loop = mag(t_loop)
  let phase_loop = 180/pi*cph(t_loop)
  meas ac fc_$case when mag_loop=1 fall=last
  meas ac ph_$case find phase_loop when mag_loop=1 fall=last

* Self-heating of the reference makes the return ratio negative at low
* frequency, so its phase starts at either -180 or +180 degrees. Fold it
* onto the -180 branch.
  let ph = ph_$case
  if ph > 0
    let ph = ph - 360
  end
  let margin = 180 + ph
  let crossover = fc_$case/1e6
  if $case = 1
    echo "pm_deg = $&margin"
    echo "fc_mhz = $&crossover"
  end
  if $case = 2
    echo "pm_pair_deg = $&margin"
    echo "fc_pair_mhz = $&crossover"
  end
  if $case = 3
    echo "pm_boost_deg = $&margin"
    echo "fc_boost_mhz = $&crossover"
  end
  if $case = 4
    echo "pm_pair_boost_deg = $&margin"
    echo "fc_pair_boost_mhz = $&crossover"
  end
end
.endc
.end
