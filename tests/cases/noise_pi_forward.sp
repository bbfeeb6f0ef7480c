Noise of an unequal pi attenuator driven at its 68 ohm arm
*===============================================================================
* noise_pi_forward.sp  Unequal pi attenuator, 68 ohm arm at the source
*===============================================================================

.temp 16.85                            ; 290 K, reference of the noise figure

*---- attenuator ---------------------------------------------------------------
.subckt pi_pad a b
r1   a  0  68
r2   a  b  120
r3   b  0  390
.ends pi_pad

*---- source and load, both noiseless ------------------------------------------
vsrc  src  0    dc 0 ac 1
rs    src  in   50   noisy=0
rl    out  0    50   noisy=0
cl    out  0    50f                     ; mixer input

Xpad  in   out  pi_pad

.noise v(out) vsrc lin 9 10e9 26e9

.control
run
wrdata inoise.dat noise1.inoise_spectrum
.endc
.end
