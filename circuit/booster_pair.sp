*===============================================================================
* booster_pair.sp  Wake booster across the pair's filter
*===============================================================================

* Junction areas and perimeters of every sg13_hv device come from the kit's
* subcircuit, which computes them from w and ng when as is left at zero.

.subckt booster_pair vss boost_hv boost_hv_b blinep filtp twinp

*---- filter shorts ------------------------------------------------------------
* Conductances of 1 : 1/60, like R_F and its twin, so the boosted and
* settled operating points of the pair are the same.
XMn1    blinep boost_hv    filtp  vss     sg13_hv_nmos  w=30u   l=0.45u  ng=6   ; 100 ohm
XMp1    blinep boost_hv_b  filtp  blinep  sg13_hv_pmos  w=30u   l=0.4u   ng=6
XMnt    blinep boost_hv    twinp  vss     sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
XMpt    blinep boost_hv_b  twinp  blinep  sg13_hv_pmos  w=0.5u  l=0.4u   ng=1
.ends booster_pair
