* loop.sp  Phase margin of the reference and helper loop
*===============================================================================
* loop.sp  Return ratio of the reference and helper loop
*===============================================================================

.include ../circuit/bigbandlna.sp

*---- one amplifier with its bench ---------------------------------------------
.subckt loop_rig boost_level=0 hold=1e-18
Vdd     vdd_src   0         {vdd}
Rdd     vdd_src   vdd_r     0.1
Ldd     vdd_r     vdd       1n
Vddl    vddl_src  0         {vddl}
Rddl    vddl_src  vddl_r    0.1
Lddl    vddl_r    vddl      1n

Ven     en_src    0         {vddl}
Ren     en_src    en        50
Vbst    boost_src 0         {boost_level}
Rbst    boost_src boost     50

Gref    vdd       iref      ref_on    0         150u
Rref    vdd       iref      100meg
Cref    vdd       iref      0.2p
Vref    ref_on    0         dc 1 ac 1                      ; test current

Rsrc    rfin      0         50
Cload   rfout     0         50f
Rload   rfout     0         50

Xdut    rfin  rfout  vdd  vddl  0  iref  en  boost  bigbandlna

* The loop closes inside the bias block, so it is opened by the impedance
* at the iref pin (Blackman's formula). Holding the bias line at AC ground
* stops every path around the loop and keeps the operating point, so
* T = Z_held / Z_closed - 1. This agrees within a degree with an L/C break
* at the helper's base, whose input impedance is far above the pin's.
Chold   xdut.bline   0      {hold}
.ends loop_rig

*---- boost low and high, each closed and held ---------------------------------
Xclosed       loop_rig  boost_level=0       hold=1e-18
Xheld         loop_rig  boost_level=0       hold=1
Xclosed_boost loop_rig  boost_level={vddl}  hold=1e-18
Xheld_boost   loop_rig  boost_level={vddl}  hold=1

*---- return ratio and phase margin --------------------------------------------
.control
ac dec 40 1e3 1e11
let t_low      = v(xheld.iref)/v(xclosed.iref) - 1
let t_high     = v(xheld_boost.iref)/v(xclosed_boost.iref) - 1
let mag_low    = mag(t_low)
let mag_high   = mag(t_high)
let phase_low  = 180/pi*cph(t_low)
let phase_high = 180/pi*cph(t_high)

meas ac fc_low  when mag_low=1  fall=last
meas ac fc_high when mag_high=1 fall=last
meas ac ph_low  find phase_low  when mag_low=1  fall=last
meas ac ph_high find phase_high when mag_high=1 fall=last

* Self-heating of the reference makes the return ratio negative at low
* frequency, so its phase starts at either -180 or +180 degrees. Fold it
* onto the -180 branch.
if ph_low > 0
  let ph_low = ph_low - 360
end
if ph_high > 0
  let ph_high = ph_high - 360
end

let pm_deg       = 180 + ph_low
let pm_boost_deg = 180 + ph_high
let fc_mhz       = fc_low/1e6
let fc_boost_mhz = fc_high/1e6
echo "pm_deg = $&pm_deg"
echo "pm_boost_deg = $&pm_boost_deg"
echo "fc_mhz = $&fc_mhz"
echo "fc_boost_mhz = $&fc_boost_mhz"
.endc
.end
