S-parameters of a transconductance stage with shunt feedback
*===============================================================================
* sp_feedback_amp.sp  Non-reciprocal two-port for the Touchstone reader
*===============================================================================

*---- ports --------------------------------------------------------------------
vp1   in   0    dc 0 ac 1 portnum 1 z0 50
vp2   out  0    dc 0 ac 0 portnum 2 z0 50

*---- stage --------------------------------------------------------------------
rin   in   0    100
rf    in   out  500
g1    out  0    in  0  50m
rout  out  0    200
cout  out  0    50f                     ; mixer input

.control
sp dec 10 0.1e9 100e9
let Rbase = 50
wrs2p amp.s2p
.endc
.end
