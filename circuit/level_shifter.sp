*===============================================================================
* level_shifter.sp  Latching 1.2 V to 2.5 V level shifter
*===============================================================================

* Junction areas and perimeters of every sg13_hv device come from the kit's
* subcircuit, which computes them from w and ng when as is left at zero.

.subckt level_shifter vdd vddl vss in out out_b

*---- input inverter on vddl ---------------------------------------------------
Xinv      in_b  in    vddl  vss   sg13g2_inv_1

*---- pull-downs ---------------------------------------------------------------
* The pull-downs see only vddl on their gates, about 0.5 V of overdrive at
* slow_cold, so they are sized to beat the latch loads by four to one there.
XMN1      set_b in    vss   vss   sg13_hv_nmos  w=8u    l=0.45u  ng=2  ; 4x the latch load at 1.08 V
XMN2      set   in_b  vss   vss   sg13_hv_nmos  w=8u    l=0.45u  ng=2

*---- cross-coupled latch loads ------------------------------------------------
XMP1      set_b set   vdd   vdd   sg13_hv_pmos  w=1u    l=0.8u   ng=1  ; weak, the pull-downs must win
XMP2      set   set_b vdd   vdd   sg13_hv_pmos  w=1u    l=0.8u   ng=1

*---- output buffers -----------------------------------------------------------
XMP3      out   set_b vdd   vdd   sg13_hv_pmos  w=8u    l=0.4u   ng=2  ; drives about 100 fF of gates
XMN3      out   set_b vss   vss   sg13_hv_nmos  w=4u    l=0.45u  ng=1
XMP4      out_b set   vdd   vdd   sg13_hv_pmos  w=8u    l=0.4u   ng=2
XMN4      out_b set   vss   vss   sg13_hv_nmos  w=4u    l=0.45u  ng=1

.ends level_shifter
