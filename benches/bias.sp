* bias.sp  Phase margin of the bias block's loop with the stage devices as load
*===============================================================================
* bias.sp  Return ratio of the bias block alone, stage devices as load
*===============================================================================

.include ../circuit/coil.sp
.include ../circuit/bias.sp

*---- supply and enable ------------------------------------------------------------
Vdd     vdd_src   0         {vdd}
Rdd     vdd_src   vdd_r     0.1
Ldd     vdd_r     vdda      1n
Vcol    col       0         1.2
Vref    ref_on    0         dc 1 ac 1

*---- block with its loads ---------------------------------------------------------
* The loop closes inside the block, so it is opened by the impedance at the
* iref pin (Blackman's formula). Two copies share one operating point: the
* first runs closed, the second has its bias line held at AC ground, so
* T = Z_held / Z_closed - 1.
.subckt rig vdda col ref_on hold=1e-18
Gref    vdda      iref      ref_on    0         150u
Rref    vdda      iref      100meg
Cref    vdda      iref      0.2p
Ren     vdda      en_hv     10k
Renb    en_hv_b   0         10k
Chold   bline     0         {hold}

Xdut    vdda  0  iref  en_hv  en_hv_b  bline  filt1  filt2  twin  casc  pgate  half  bias

* input stage, 20 units
XRB1    filt1     b1        0         rppd      w=1u  l=7.5u
Vc1     col       c1        0
XQ1a    c1        b1        e1        0         npn13G2   Nx=10
XQ1b    c1        b1        e1        0         npn13G2   Nx=10
XLE1    e1        e1_sense  coil      l=80p
Vse1    e1_sense  0         0

* output stage, 30 units
XRB2    filt2     b2        0         rppd      w=1u  l=4.9u
Vc2     col       c2        0
XQ3a    c2        b2        e2        0         npn13G2   Nx=10
XQ3b    c2        b2        e2        0         npn13G2   Nx=10
XQ3c    c2        b2        e2        0         npn13G2   Nx=10
XLE2    e2        e2_sense  coil      l=195p
Vse2    e2_sense  0         0

* cascode bases
* The collectors sit on a fixed supply, so each stage's cascodes carry a
* copy of its collector current. Their base current is what loads casc.
XRcb1   casc      cb1       0         rppd      w=1u  l=0.5u
XQ2a    vdda      cb1       m1        0         npn13G2   Nx=10
XQ2b    vdda      cb1       m1        0         npn13G2   Nx=10
Fm1     m1        0         Vc1       1
XRcb2   casc      cb2       0         rppd      w=1u  l=0.5u
XQ4a    vdda      cb2       m2        0         npn13G2   Nx=10
XQ4b    vdda      cb2       m2        0         npn13G2   Nx=10
XQ4c    vdda      cb2       m2        0         npn13G2   Nx=10
Fm2     m2        0         Vc2       1
.ends rig

Xclosed vdda  col  ref_on  rig  hold=1e-18
Xheld   vdda  col  ref_on  rig  hold=1

*---- operating point and return ratio -----------------------------------------------
.control
op
let istage1_ma = i(v.xclosed.vse1)*1e3
let istage2_ma = i(v.xclosed.vse2)*1e3
let casc_v = v(xclosed.casc)
print istage1_ma istage2_ma casc_v

ac dec 40 1e3 1e11
let t_loop = v(xheld.iref)/v(xclosed.iref) - 1
let mag_loop = mag(t_loop)
let phase_loop = 180/pi*cph(t_loop)
meas ac fc when mag_loop=1 fall=last
meas ac ph find phase_loop when mag_loop=1 fall=last

* Self-heating of the reference can make the return ratio negative at low
* frequency, so its phase starts at either -180 or +180 degrees. Fold it
* onto the -180 branch.
if ph > 0
  let ph = ph - 360
end
let margin = 180 + ph
let crossover = fc/1e6
echo "pm_deg = $&margin"
echo "fc_mhz = $&crossover"
.endc
.end
