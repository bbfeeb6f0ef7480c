* core.sp  Gain of the core at 18 GHz with its five coils
*===============================================================================
* core.sp  S21 of the core alone, coils outside, 50 ohm ports
*===============================================================================

.include ../circuit/coil.sp
.include ../circuit/core.sp

Xdut    lb  e1  c1  s1  e2  c2  s2  rfout  bias1  bias2  casc  casc_lo  vdda  0  core

*---- coils ------------------------------------------------------------------------
XLB     rfin      lb        coil      l=250p
XLE1    e1        e1_sense  coil      l=66p
XLC1    c1        s1        coil      l=395p
XLE2    e2        e2_sense  coil      l=175p
XLC2    c2        s2        coil      l=520p
Vsense1 e1_sense  0         0
Vsense2 e2_sense  0         0

*---- supply and cascode bases --------------------------------------------------------
Vdd     vdd_src   0         {vdd}
Rdd     vdd_src   vdd_r     0.1
Ldd     vdd_r     vdda      1n
Vcasc   casc_src  0         {vdd/2 + 0.85}
Rcasc   casc_src  casc      1k

*---- steering cascode held off (high gain) --------------------------------------------
* In the amplifier casc_lo sits at the bias block's half, within about 10 mV
* of m1. Here it follows m1's DC level through a slow filter, so the steering
* cascode has no forward and no reverse base bias at every corner.
Blo     lo_src    0         V = v(xdut.m1)
Rlo     lo_src    casc_lo   10k
Clo     casc_lo   0         1u

*---- stage bias ----------------------------------------------------------------------
* A slow servo on each base holds its emitter coil at the stage current, so
* every corner runs at 3 and 4.5 mA. The capacitor grounds the feed for RF.
Bset1   set1      0         V = 0.95 + 0.3*tanh(5000*(3m - i(Vsense1)))
Rset1   set1      bias1     10k
Cset1   bias1     0         1u
Bset2   set2      0         V = 0.95 + 0.3*tanh(5000*(4.5m - i(Vsense2)))
Rset2   set2      bias2     10k
Cset2   bias2     0         1u

*---- ports ---------------------------------------------------------------------------
Vp1     rfin      0         dc 0 ac 1 portnum 1 z0 50
Vp2     rfout     0         dc 0 ac 0 portnum 2 z0 50
Cload   rfout     0         50f

.control
op
let istage1_ma = i(Vsense1)*1e3
let istage2_ma = i(Vsense2)*1e3
let vbe_steer_mv = (v(casc_lo) - v(xdut.m1))*1e3
print istage1_ma istage2_ma vbe_steer_mv
sp lin 3 17.9e9 18.1e9
let s21_db = db(S_2_1[1])
print s21_db
.endc
.end
