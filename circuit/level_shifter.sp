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
* slow_cold, so they are sized to beat the latch loads by three to one there.
XMN1      set_b in    vss   vss   sg13_hv_nmos  w=8u    l=0.45u  ng=2  ; 2.9x the latch load at 1.08 V
XMN2      set   in_b  vss   vss   sg13_hv_nmos  w=8u    l=0.45u  ng=2

*---- cross-coupled latch loads ------------------------------------------------
* The loads set the slow edges (set and set_b rising). At l=0.8u the delay
* read 2.17 ns at slow (85 C), so they were shortened to 0.55u. The latch
* still flips at slow_cold with vddl down to 0.92 V.
XMP1      set_b set   vdd   vdd   sg13_hv_pmos  w=1u    l=0.55u  ng=1  ; shortened from 0.8u for the delay at slow
XMP2      set   set_b vdd   vdd   sg13_hv_pmos  w=1u    l=0.55u  ng=1  ; shortened from 0.8u for the delay at slow

*---- output buffers -----------------------------------------------------------
XMP3      out   set_b vdd   vdd   sg13_hv_pmos  w=8u    l=0.4u   ng=2  ; drives about 100 fF of gates
XMN3      out   set_b vss   vss   sg13_hv_nmos  w=4u    l=0.45u  ng=1
XMP4      out_b set   vdd   vdd   sg13_hv_pmos  w=8u    l=0.4u   ng=2
XMN4      out_b set   vss   vss   sg13_hv_nmos  w=4u    l=0.45u  ng=1

.ends level_shifter
