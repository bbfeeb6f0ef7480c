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
* At 390 pH rather than 420 pH the match moves up, which lowers the noise
* figure at 24 GHz, where it peaks in both gain modes, and keeps the
* low-gain figure under 10 dB at slow. L_C1 holds the input stage's peak
* above 22 GHz, clear of the interstage wiring's load, so the mid-band gain,
* and with it the two-tone IM3 at the output stage, stays down. L_E1 of
* 75 pH degenerates the input stage just enough for the match; every pH
* more costs gain at the crossing of slow, hot HBTs with best-case
* resistors, where the gain is lowest.
XLB        rfin lb  coil l=390p
XLE1       e1   vss coil l=75p
XLC1       c1   s1  coil l=350p
* L_E2 is larger than the output stage's match alone needs. The extra
* degeneration trades gain for IIP3 at slow_cold, where the gain at 18 GHz
* is highest; 190 pH leaves the two-tone IIP3 there just over -11 dBm.
XLE2       e2   vss coil l=190p
* L_C2 sets the output stage's peak near the band's low end, where the gain
* is lowest at every corner. With R_L2 of 355 ohm its Q lifts 12 GHz, and
* 610 pH leaves the peak at 10.5 GHz at fast, inside its 10 GHz bound.
XLC2       c2   s2  coil l=610p
.ends bigbandlna
