*===============================================================================
* bigbandlna_diff.sp  Differential amplifier top level with blocks and coils
*===============================================================================

.include coil.sp
.include core_diff.sp
.include bias.sp
.include bias_pair.sp
.include booster.sp
.include booster_pair.sp
.include power_switch.sp
.include level_shifter.sp
.include gain_switch.sp

.subckt bigbandlna_diff rfin rfoutp rfoutn vdd vddl vss iref en boost gain_lo

*---- control -------------------------------------------------------------------
Xls_en     vdd vddl vss en        en_hv    en_hv_b    level_shifter
Xbuf       boost_buf boost vddl vss sg13g2_buf_2
Xls_boost  vdd vddl vss boost_buf boost_hv boost_hv_b level_shifter
Xls_gain   vdd vddl vss gain_lo   lo_hv    lo_hv_b    level_shifter
Xsw        vdd vdda vss en_hv en_hv_b power_switch

*---- bias and booster ----------------------------------------------------------
* filt2 of the single-ended bias feeds nothing here, because the pair has its
* own reference leg for the tail coil's drop.
Xbias      vdda vss iref en_hv en_hv_b bline filt1 filt2 twin casc pgate half bias
Xgain      vdda vss pgate half lo_hv lo_hv_b casc_lo gain_switch
Xbiasp     vdda vss pgate en_hv_b blinep filtp twinp bias_pair
Xboost     vdda vss boost_hv boost_hv_b bline filt1 filt2 twin casc booster
Xboostp    vss boost_hv boost_hv_b blinep filtp twinp booster_pair

*---- signal path ---------------------------------------------------------------
Xcore      lb e1 c1 s1 e2p e2n tail c2p c2n s2 rfoutp rfoutn filt1 filtp casc casc_lo vdda vss
+          core_diff
XLB        rfin lb   coil l=360p
XLE1       e1   vss  coil l=80p
XLC1       c1   s1   coil l=350p
XLE2p      e2p  tail coil l=185p
XLE2n      e2n  tail coil l=185p
XLT        tail vss  coil l=1.3n
XLC2p      c2p  s2   coil l=1n
XLC2n      c2n  s2   coil l=1.1n
.ends bigbandlna_diff
