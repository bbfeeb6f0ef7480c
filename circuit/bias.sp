*===============================================================================
* bias.sp  Beta-helper mirror, noise filters and cascode-base generator
*===============================================================================

* Junction areas and perimeters of every sg13_hv device come from the kit's
* subcircuit, which computes them from w and ng when as is left at zero.

.subckt bias vdda vss iref en_hv en_hv_b bline filt1 filt2 twin casc pgate half

*---- reference leg ------------------------------------------------------------
* The helper's base sits on the iref pin, one V_BE above the reference's
* collector, so the reference works at one V_BE instead of two.
XQd1    iref   iref   refc   vss   npn13G2  Nx=1              ; level shift
XQref   refc   refb   refe   vss   npn13G2  Nx=1              ; 150 uA, RF density
XRre    refe   vss    vss    rsil  w=2u   l=2.18u             ; 12.06 ohm, 20 x L_E1 coil
* The serpentines' segments are 14.375 um, because at 14.377 um the PCell
* drew them off the 5 nm grid.
XRtb    twin   refb   vss    rppd  w=1u   l=14.375u  b=9      ; 39.9 kohm, 20 x R_B1
XRtf    bline  twin   vss    rppd  w=1u   l=14.375u  b=9      ; 39.9 kohm, 20 x R_F1
* XCc also sets how fast iref climbs before the reference turns on. At
* 0.3 pF the bias line overshot its level while vdda ramped and lifted the
* gain 1.9 dB above its settled value during boost.
XCc     iref   vss    cap_cmim     w=17u  l=17u               ; 0.44 pF, dominant pole
* The twin resistors and their own capacitance put a pole near 100 MHz
* inside the loop, which leaves about 20 degrees of margin. The bypass
* capacitor removes it.
XCbyp   bline  refb   cap_cmim     w=7u   l=7u                ; 75 fF

*---- helper -------------------------------------------------------------------
XQd2    vdda   vdda   hcol   vss   npn13G2  Nx=2              ; holds the helper at one V_BE
* While vdda ramps with iref already on, the helper saturates and its
* collector would float above vdda. XQd2r returns that current to vdda
* through its collector junction. Its base and emitter are tied, because as
* a diode-connected npn it stood one V_BE reverse in operation. The
* pull-down holds the node in power-down and gives the saturated
* helper's collector a path of about 40 uA while vdda is below two V_BE;
* with 280 kohm the wake transient stalled there at slow_cold. Self-heating
* is off in the helper of the schematic: the loop sets bline, so its
* temperature does not enter the mirror (stage currents move under 0.01 %
* with it on). The extraction keeps no selft, so the drawn helper runs with
* the kit's default, self-heating on, and make selfheat compares the two on
* the schematic.
XQd2r   vdda   hcol   hcol   vss   npn13G2  Nx=1              ; collector diode, off in operation
XRhc    hcol   vss    vss    rppd  w=1u   l=37.755u  b=3      ; 40 kohm, 42 uA in operation
XQh     hcol   iref   bline  vss   npn13G2  Nx=2  selft=0     ; mA peaks while the filters charge
XRbl    bline  vss    vss    rppd  w=1u   l=30.865u           ; 8 kohm, 100 uA bleed, on the 5 nm grid

*---- noise filters ------------------------------------------------------------
* Each filter capacitor is two halves, because the kit allows at most
* 5625 um2 in one MIM (MIM.g). The extra edge adds under 0.1 %.
XRF1    bline  filt1  vss    rppd  w=1u   l=7.5u              ; 2 kohm, same cut as R_B1
XCF1a   filt1  vss    cap_cmim     w=81.5u l=40.75u           ; 10 pF with XCF1b, 8 MHz corner
XCF1b   filt1  vss    cap_cmim     w=81.5u l=40.75u
XRF2    bline  filt2  vss    rppd  w=1u   l=4.9u              ; 1.333 kohm, same cut as R_B2
XCF2a   filt2  vss    cap_cmim     w=100u l=50u               ; 15 pF with XCF2b, 8 MHz corner
XCF2b   filt2  vss    cap_cmim     w=100u l=50u

*---- cascode-base generator ---------------------------------------------------
* A copy of the reference, fed from the bias line, sets the current of a
* replica diode that sits on a divider under vdda/2, so casc is that level
* plus the V_BE of the cascode devices and rises with the stage current.
XRcm1   bline  cmb1   vss    rppd  w=1u   l=14.375u  b=9      ; base path equal to the twin
XRcm2   cmb1   cmb    vss    rppd  w=1u   l=14.375u  b=9
XQcm    cmc    cmb    cme    vss   npn13G2  Nx=1              ; 150 uA copy of the reference
XRcme   cme    vss    vss    rsil  w=2u   l=2.18u
XQd3    pgate  pgate  cmc    vss   npn13G2  Nx=1              ; holds the copy near one V_BE
* Whenever vdda falls, the gate capacitance of the mirrors carries pgate
* along after they have turned off, and pgate ended up to 0.66 V under cmc
* at -40 C. XRd3 returns it to cmc. It takes 21 uA from XQd3 in operation
* and leaves the mirror's current as it was. A clamp of pgate to vss in
* power-down overdrove the mirrors while vdda fell and left casc_lo
* charged for the next enable.
XRd3    pgate  cmc    vss    rppd  w=1u   l=37.755u  b=3      ; 40 kohm
XRcmb   cmc    vss    vss    rppd  w=1u   l=18.88u   b=4      ; 25.6 kohm, holds cmc down while vdda ramps and the copy is off
XMp1    pgate  pgate  vdda   vdda  sg13_hv_pmos  w=120u l=1u  ng=12   ; low V_SG, copy keeps 0.5 V at slow_cold
XMp2    casc   pgate  vdda   vdda  sg13_hv_pmos  w=120u l=1u  ng=12
XQr     casc   casc   half   vss   npn13G2  Nx=1              ; replica of the cascode V_BE
XRk     casc   half   vss    rppd  w=1u   l=37.755u  b=9      ; 100 kohm, defines casc at zero current
* The divider is stiff enough that casc stays near its level while the
* replica current is still missing, as during a slow supply ramp.
XRh1    vdda   half   vss    rppd  w=2u   l=14.12u            ; 1.85 kohm
* half sits 0.2 V under vdda/2 with the replica current, because the stage
* supply resistors take 0.14 to 0.28 V off the collectors. With casc at
* vdda/2 plus a V_BE, Q1 reached 1.58 V at fast while its base was still
* charging.
XRh2    half   vss    vss    rppd  w=2u   l=8.2u              ; 1.10 kohm

*---- power-down clamps --------------------------------------------------------
* bline is left to its bleed, because a clamp would pull it down before vdda
* collapses and put nearly all of vdda across the helper. iref is clamped to
* bline and not to vss, so the helper's base follows its emitter while the
* filters discharge. Clamped to vss, the helper stood 0.77 V reverse when en
* fell during boost.
XMci    iref   en_hv_b  bline  vss  sg13_hv_nmos  w=1u  l=0.45u  ng=1

.ends bias
