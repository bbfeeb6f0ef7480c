S-parameters of a transconductance balun with unequal outputs
*===============================================================================
* balun_vccs.sp  Non-reciprocal three-port for the balun reader
*===============================================================================

*---- ports --------------------------------------------------------------------
vp1   in    0     dc 0 ac 1 portnum 1 z0 50
vp2   outp  0     dc 0 ac 0 portnum 2 z0 50
vp3   outn  0     dc 0 ac 0 portnum 3 z0 50

*---- balun --------------------------------------------------------------------
rin   in    0     60
rf    in    outp  2k
rx    outp  outn  5k
g1    outp  0     in  0  40m
g2    0     outn  in  0  35m
rp    outp  0     100
rn    outn  0     80
cn    outn  0     30f

.control
sp dec 100 0.1e9 100e9
set wr_singlescale
set wr_vecnames
wrdata balun.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
