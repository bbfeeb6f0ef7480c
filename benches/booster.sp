* booster.sp  Precharged cascode-base level against the generator's
*===============================================================================
* booster.sp  Precharged cascode-base level against the generator's
*===============================================================================

.include ../circuit/coil.sp
.include ../circuit/core.sp
.include ../circuit/bias.sp

*---- supply and enable ----------------------------------------------------------
Vdd     vdd_src   0         {vdd}
Rdd     vdd_src   vdda      0.1
Ven     en_src    0         {vdd}
Ren     en_src    en_hv     1k
Renb    en_hv_b   0         1k

*---- generator, settled ---------------------------------------------------------
* The bias block runs from its netlist with the amplifier's core on its
* filters and on casc_gen, so the bias line and casc carry their own loads.
Iref    vdd_src   iref      150u
Rref    vdd_src   iref      100meg
Xbias   vdda  0  iref  en_hv  en_hv_b  bline  filt1  filt2  twin  casc_gen  pgate  half  bias
* casc_lo on half, as in high gain
Xcore_g lb_g  e1_g  c1_g  s1_g  e2_g  c2_g  s2_g  out_g  filt1  filt2  casc_gen  half  vdda  0  core
XLB_g   in_g      lb_g      coil      l=380p
XLE1_g  e1_g      0         coil      l=80p
XLC1_g  c1_g      s1_g      coil      l=350p
XLE2_g  e2_g      0         coil      l=195p
XLC2_g  c2_g      s2_g      coil      l=630p
Rin_g   in_g      0         50
Rout_g  out_g     0         50

*---- precharge alone ------------------------------------------------------------
* A second core loads casc_pre. Its stages and the booster's filter pins
* take the settled levels of the generator's side through 10 ohm, so both
* casc nodes see the same cascode base currents.
Xdut    vdda  0  boost_hv  boost_hv_b  bline_p  filt1_p  filt2_p  twin_p  casc_pre  booster
Vboost  boost_src 0         {vdd}
Rboost  boost_src boost_hv  1k
Rboostb boost_hv_b 0        1k
Ebl     bline_c   0         bline     0         1
Rbl     bline_c   bline_p   10
Ef1     filt1_c   0         filt1     0         1
Rf1     filt1_c   filt1_p   10
Ef2     filt2_c   0         filt2     0         1
Rf2     filt2_c   filt2_p   10
Etw     twin_c    0         twin      0         1
Rtw     twin_c    twin_p    10
Xcore_p lb_p  e1_p  c1_p  s1_p  e2_p  c2_p  s2_p  out_p  filt1_p  filt2_p  casc_pre  half  vdda  0  core
XLB_p   in_p      lb_p      coil      l=380p
XLE1_p  e1_p      0         coil      l=80p
XLC1_p  c1_p      s1_p      coil      l=350p
XLE2_p  e2_p      0         coil      l=195p
XLC2_p  c2_p      s2_p      coil      l=630p
Rin_p   in_p      0         50
Rout_p  out_p     0         50

.control
op
let casc_precharge_v = v(casc_pre)
let casc_generator_v = v(casc_gen)
let casc_error_mv = 1000*abs(v(casc_pre) - v(casc_gen))
print casc_precharge_v casc_generator_v casc_error_mv
.endc
.end
