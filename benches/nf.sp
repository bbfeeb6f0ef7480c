* nf.sp  Noise figure from 12 to 24 GHz
*===============================================================================
* nf.sp  Noise figure of the whole amplifier
*===============================================================================

.include ../circuit/bigbandlna.sp
.include static.sp

Xdut    rfin  rfout  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna

*---- noiseless source and load ------------------------------------------------------
* The source and load resistors are noiseless, so the input-referred noise is
* the amplifier's own and the noise figure follows for a source at 290 K.
Vsrc    src       0         dc 0 ac 1
Rsrc    src       rfin      50        noisy=0
Rload   rfout     0         50        noisy=0
Cload   rfout     0         50f

.control
op
noise v(rfout) Vsrc lin 25 12e9 24e9
setplot noise1
wrdata nf_noise.txt inoise_spectrum
.endc
.end
