*===============================================================================
* coil.sp  Lumped spiral model, Q of 15 at 18 GHz
*===============================================================================

* The kit has no inductor model, so every coil is this ideal pair. The series
* resistance is set for Q = 15 at 18 GHz and is also the coil's DC resistance.
.subckt coil a b l=100p
L1   a  m  {l}
R1   m  b  {2*3.14159265*18e9*l/15}
.ends coil
