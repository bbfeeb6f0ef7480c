* nf_diff.sp  Noise figure from 12 to 24 GHz, differential output
*===============================================================================
* nf_diff.sp  Noise figure of the differential amplifier
*===============================================================================

.include ../circuit/bigbandlna_diff.sp
.include static.sp

Xdut    rfin  rfoutp  rfoutn  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna_diff

*---- noiseless source and loads -----------------------------------------------------
* The source and load resistors are noiseless, so the input-referred noise is
* the amplifier's own and the noise figure follows for a source at 290 K.
Vsrc    src       0         dc 0 ac 1
Rsrc    src       rfin      50        noisy=0
Rloadp  rfoutp    0         50        noisy=0
Cloadp  rfoutp    0         50f
Rloadn  rfoutn    0         50        noisy=0
Cloadn  rfoutn    0         50f

.control
op
noise v(rfoutp, rfoutn) Vsrc lin 25 12e9 24e9
setplot noise1
wrdata nf_noise.txt inoise_spectrum
.endc
.end
