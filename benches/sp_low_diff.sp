* sp_low_diff.sp  Three-port S-parameters in low gain, and the gain step
*===============================================================================
* sp_low_diff.sp  S-parameters of the differential amplifier in both gain modes
*===============================================================================

.include ../circuit/bigbandlna_diff.sp
.include static.sp

Xdut    rfin  rfoutp  rfoutn  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna_diff

*---- ports --------------------------------------------------------------------------
Vp1     rfin      0         dc 0 ac 1 portnum 1 z0 50
Vp2     rfoutp    0         dc 0 ac 0 portnum 2 z0 50
Vp3     rfoutn    0         dc 0 ac 0 portnum 3 z0 50
Cloadp  rfoutp    0         50f
Cloadn  rfoutn    0         50f

*---- high gain, then low gain ---------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
op
sp dec 100 0.1e9 100e9
wrdata bigbandlna_diff_high.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
alterparam gain_lo_on = 1
reset
op
sp dec 100 0.1e9 100e9
wrdata bigbandlna_diff_low.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
