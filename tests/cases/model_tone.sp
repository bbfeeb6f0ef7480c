Compiled model driven like the single-tone bench
*===============================================================================
* model_tone.sp  Model with known terms at three levels of an 18 GHz tone
*===============================================================================

.param pin  = -42                                 ; dBm available from 50 ohm
.param vemf = {sqrt(8*50*1e-3*10**(pin/10))}      ; source EMF, peak
.option reltol=1e-4 method=trap

.model known bigbandlna_model a1=14 a3=-1900 a3_quadrature=-950 a_envelope=800
+ a_envelope_quadrature=-300 tau_envelope=3e-9 a_drift=400 a_drift_quadrature=100
+ tau_drift=20e-9 f_carrier=18e9 nf_db=0

*---- source, model and mixer load ---------------------------------------------
Vrf     rf_src    0         sin(0 {vemf} 18G)
Rrf     rf_src    rfin      50        noisy=0
Ven     en        0         1.2
Vbst    boost     0         0
Nlna    rfin      rfout     en        boost     0         known
Rload   rfout     0         50        noisy=0
Cload   rfout     0         50f

.control
pre_osdi model.osdi
option interp
set wr_singlescale
set wr_vecnames
save v(rfout) v(rf_src)
let run = 0
foreach level -42 -37 -32
  let run = run + 1
  alterparam pin = $level
  reset
  tran 1.38888888889p 2n 0 1.38888888889p
  wrdata tone_{$&run}.txt v(rfout) v(rf_src)
end
.endc
.end
