*===============================================================================
* bias_pair.sp  Reference leg, helper and filter of the balun pair
*===============================================================================

* Junction areas and perimeters of every sg13_hv device come from the kit's
* subcircuit, which computes them from w and ng when as is left at zero.

.subckt bias_pair vdda vss pgate en_hv_b blinep filtp twinp

*---- reference current ----------------------------------------------------------
* A third device on the generator's gate copies the current of the
* cascode-base copy, so the pair needs no second reference pin. XMp1 also
* carries the copy's 25.6 kohm bleed, about 176 uA at tt, so this device has
* ten of its twelve fingers.
XMp3    irefp  pgate  vdda   vdda  sg13_hv_pmos  w=100u l=1u  ng=10   ; 147 uA at tt

*---- reference leg --------------------------------------------------------------
* The tail coil's DC resistance carries both sides' current, so the
* reference's emitter resistor is 30 x (R_LE2 + 2 R_LT). It is rppd, whose
* temperature coefficient is near zero like the coils' resistance.
XQd1    irefp  irefp  refc   vss   npn13G2  Nx=1              ; level shift
XQref   refc   refb   refe   vss   npn13G2  Nx=1              ; about 150 uA, RF density
XRre    refe   vss    vss    rppd  w=1u   l=2.17u             ; 630 ohm, 30 x (R_LE2 + 2 R_LT)
XRtb    twinp  refb   vss    rppd  w=1u   l=14.377u  b=9      ; 39.9 kohm, 30 x R_B2
XRtf    blinep twinp  vss    rppd  w=1u   l=14.377u  b=9      ; 39.9 kohm, 60 x R_F, both sides
* The dominant-pole capacitor returns to vdda, so the vdda ramp carries irefp
* and the helper up with it while the copy current is still missing. Returned
* to vss, it left the helper off for 10 ns with vdda up, at 1.65 V
* collector-emitter, and Q3n at 1.50 V.
XCc     irefp  vdda   cap_cmim     w=17u  l=17u               ; 0.44 pF, dominant pole
XCbyp   blinep refb   cap_cmim     w=7u   l=7u                ; 75 fF

*---- helper -----------------------------------------------------------------------
XQd2    vdda   vdda   hcol   vss   npn13G2  Nx=2              ; holds the helper at one V_BE
XQd2r   vdda   hcol   hcol   vss   npn13G2  Nx=1              ; collector diode, as in the bias block
XRhc    hcol   vss    vss    rppd  w=1u   l=37.755u  b=3      ; 40 kohm
XQh     hcol   irefp  blinep vss   npn13G2  Nx=2  selft=0
XRbl    blinep vss    vss    rppd  w=1u   l=30.866u           ; 8 kohm, 100 uA bleed

*---- noise filter -------------------------------------------------------------------
* R_F carries the base current of both sides, so it is half the base feed
* resistor and its capacitor twice C_F2, for the same 8 MHz corner.
XRF     blinep filtp  vss    rppd  w=1u   l=2.32u             ; 667 ohm
XCFa    filtp  vss    cap_cmim     w=100u l=100u              ; 15 pF
XCFb    filtp  vss    cap_cmim     w=100u l=100u

*---- power-down clamp ---------------------------------------------------------------
* To blinep, as in the bias block, so the helper's base follows its emitter.
XMci    irefp  en_hv_b  blinep  vss  sg13_hv_nmos  w=1u  l=0.45u  ng=1

*---- wire loads ---------------------------------------------------------------------
Cw1     blinep vss    20f                                     ; bias line to the pair
Cw2     hcol   vss    20f
Cw3     irefp  vss    10f
.ends bias_pair
