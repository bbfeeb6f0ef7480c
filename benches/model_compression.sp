* model_compression.sp  One 18 GHz tone on the fitted model, rising in level
*===============================================================================
* model_compression.sp  Gain compression of the fitted model
*===============================================================================

* model_card.spice is written by the model bench of the same corner and
* copied next to this deck with model.osdi.
.include model_card.spice

*---- bench parameters -----------------------------------------------------------
.param fin   = 18G
.param pin   = -40                                ; dBm available from 50 ohm
.param vemf  = {sqrt(8*50*1e-3*10**(pin/10))}     ; source EMF, peak

*---- tone, model and load ---------------------------------------------------------
Vrf     rf_src    0         sin(0 {vemf} {fin})
Rrf     rf_src    rfin      50
Rload   rfout     0         50
Cload   rfout     0         50f
Ven     en        0         1.2
Vbst    boost     0         0
Nlna    rfin      rfout     en        boost     0         bigbandlna_fit

*---- levels -----------------------------------------------------------------------
* The same grid and window as the transistors' single-tone bench, 1 dB apart
* from -40 to -12 dBm. The cubic's fundamental peaks 4.8 dB under its IIP3,
* and the records keep the levels up to that peak.
.control
pre_osdi model.osdi
option interp
set wr_singlescale
set wr_vecnames
save v(rfout) v(rf_src)
let run = 0
let level = -40
while level le -12
  let run = run + 1
  alterparam pin = $&level
  reset
  tran 1.38888888889p 2n 0 1.38888888889p
  wrdata level_{$&run}.txt v(rfout) v(rf_src)
  let level = level + 1
end
.endc
.end
