*===============================================================================
* booster.sp  Wake booster across the bias filters
*===============================================================================

* Junction areas and perimeters of every sg13_hv device come from the kit's
* subcircuit, which computes them from w and ng when as is left at zero.

.subckt booster vdda vss boost_hv boost_hv_b bline filt1 filt2 twin casc

*---- filter shorts ------------------------------------------------------------
* Transmission gates with conductances of 1 : 1.5 : 1/20, like R_F1, R_F2
* and twin_f, so the boosted and settled operating points are the same.
* Near the bias-line level the NMOS carries most of the current.
XMn1    bline  boost_hv    filt1  vss    sg13_hv_nmos  w=10u   l=0.45u  ng=2   ; 300 ohm, 3 ns with 10 pF
XMp1    bline  boost_hv_b  filt1  bline  sg13_hv_pmos  w=10u   l=0.4u   ng=2
XMn2    bline  boost_hv    filt2  vss    sg13_hv_nmos  w=15u   l=0.45u  ng=3
XMp2    bline  boost_hv_b  filt2  bline  sg13_hv_pmos  w=15u   l=0.4u   ng=3
XMnt    bline  boost_hv    twin   vss    sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
XMpt    bline  boost_hv_b  twin   bline  sg13_hv_pmos  w=0.5u  l=0.4u   ng=1

*---- cascode-base precharge ---------------------------------------------------
* A switched divider with two diodes near the RF density in its lower leg
* gives about 0.2 V under vdda/2 plus one V_BE, the settled level of casc. Both legs
* are switched by PMOS devices with their sources near casc, so they turn
* off together. A skew between the legs moved casc by over 100 mV.
XRpu    vdda   ptop   vss    rppd  w=4u  l=7u                         ; 471 ohm, trims casc to the generator (296 ohm left it 78 mV high)
XMpu    casc   boost_hv_b  ptop   vdda   sg13_hv_pmos  w=80u  l=0.4u   ng=16  ; tracks the vdda ramp
XMpd    pmid   boost_hv_b  casc   vdda   sg13_hv_pmos  w=80u  l=0.4u   ng=16
XRpd    pmid   pd0    vss    rppd  w=4u  l=1.32u                       ; 103 ohm, with XRpu sets the generator's level
XQp1    pd0    pd0    pd1    vss   npn13G2  Nx=10                       ; 1.1 mA, 110 uA per unit
XQp2    pd1    pd1    vss    vss   npn13G2  Nx=10
.ends booster
