*===============================================================================
* bigbandlna.sp  Amplifier top level with blocks and coils
*===============================================================================

.include coil.sp
.include core.sp
.include bias.sp
.include booster.sp
.include power_switch.sp
.include level_shifter.sp
.include gain_switch.sp

.subckt bigbandlna rfin rfout vdd vddl vss iref en boost gain_lo

*---- control -------------------------------------------------------------------
Xls_en     vdd vddl vss en        en_hv    en_hv_b    level_shifter
Xbuf       boost_buf boost vddl vss sg13g2_buf_2
Xls_boost  vdd vddl vss boost_buf boost_hv boost_hv_b level_shifter
Xls_gain   vdd vddl vss gain_lo   lo_hv    lo_hv_b    level_shifter
Xsw        vdd vdda vss en_hv en_hv_b power_switch

*---- bias and booster ----------------------------------------------------------
Xbias      vdda vss iref en_hv en_hv_b bline filt1 filt2 twin casc pgate half bias
Xgain      vdda vss pgate half lo_hv lo_hv_b casc_lo gain_switch
Xboost     vdda vss boost_hv boost_hv_b bline filt1 filt2 twin casc booster

*---- signal path ---------------------------------------------------------------
Xcore      lb e1 c1 s1 e2 c2 s2 rfout filt1 filt2 casc casc_lo vdda vss core
* L_B resonates the input's series capacitance near the band's low end.
* At 380 pH rather than 420 pH the match moves up, which lowers the noise
* figure at 24 GHz, where it peaks in both gain modes, and keeps the
* low-gain figure under 10 dB at slow. L_C1 holds the input stage's peak
* above 22 GHz, clear of the interstage wiring's load, so the mid-band gain,
* and with it the two-tone IM3 at the output stage, stays down.
XLB        rfin lb  coil l=380p
XLE1       e1   vss coil l=80p
XLC1       c1   s1  coil l=350p
* L_E2 is larger than the output stage's match alone needs. The extra
* degeneration trades gain for IIP3 at slow_cold, where the gain at 18 GHz
* is highest. 195 pH also wins back the IIP3 there that the smaller L_B
* costs.
XLE2       e2   vss coil l=195p
* L_C2 sets the output stage's peak near the band's low end. 630 pH lifts
* 12 GHz, where the gain is lowest at every corner, and leaves the peak at
* 10.1 GHz at fast, just inside its 10 GHz bound.
XLC2       c2   s2  coil l=630p
.ends bigbandlna
