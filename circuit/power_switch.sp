*===============================================================================
* power_switch.sp  Soft-start header and clamp of the switched supply
*===============================================================================

* Junction areas and perimeters of every sg13_hv device come from the kit's
* subcircuit, which computes them from w and ng when as is left at zero.

.subckt power_switch vdd vdda vss en_hv en_hv_b

*---- header -------------------------------------------------------------------
XMH       vdda  gate  vdd   vdd   sg13_hv_pmos  w=2150u l=0.4u   ng=86  ; 86 fingers, not 80, for 14.5 mA at slow

*---- gate driver --------------------------------------------------------------
* The gate is discharged through the ramp resistor, and the Miller capacitor
* holds it on a plateau while vdda rises, so the ramp rate is set by R and C.
XMU       gate  en_hv vdd   vdd   sg13_hv_pmos  w=20u   l=0.4u   ng=4   ; header off in about 5 ns
XMD       pull  en_hv vss   vss   sg13_hv_nmos  w=4u    l=0.45u  ng=1
* vdda must be up before the bias reaches the stages. The ramp couples
* through the interstage and feedback capacitors into the output stage's
* base, and a stage biased during that kick ran at several times its current.
XRR       pull  gate  vss   rppd  w=1u    l=3.5u                        ; 0.97 kohm, sets the ramp with XCM
XCM       gate  vdda  cap_cmim    w=26u   l=26u                         ; 1 pF, 5 ns vdda ramp at tt

*---- clamp --------------------------------------------------------------------
XMC       vdda  en_hv_b vss vss   sg13_hv_nmos  w=4u    l=0.45u  ng=1   ; 20 pF to 10 % in 50 ns, small crowbar
.ends power_switch
