* sp_diff.sp  Three-port S-parameters of the differential amplifier
*===============================================================================
* sp_diff.sp  S-parameters of the differential amplifier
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

.control
op

*---- headroom of the balun ----------------------------------------------------------
let vce_q3_v = v(xdut.xcore.m2p) - v(xdut.e2p)
let vce_q4_v = v(xdut.c2p) - v(xdut.xcore.m2p)
let header_drop_mv = (v(vdd) - v(xdut.vdda))*1e3
echo "vce_q3_v = $&vce_q3_v"
echo "vce_q4_v = $&vce_q4_v"
echo "header_drop_mv = $&header_drop_mv"

sp dec 100 0.1e9 100e9
set wr_singlescale
set wr_vecnames
wrdata bigbandlna_diff_sp.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

*---- tail impedance -----------------------------------------------------------------
* Both emitter coils feed the tail, so their summed current is what flows
* into L_T and the tail's capacitance, and the ratio is the tail impedance.
ac lin 13 12e9 24e9
let z_tail = mag(v(xdut.tail)/(i(l.xdut.xle2p.l1) + i(l.xdut.xle2n.l1)))
let z_tail_12_ohm = z_tail[0]
let z_tail_24_ohm = z_tail[12]
echo "z_tail_12_ohm = $&z_tail_12_ohm"
echo "z_tail_24_ohm = $&z_tail_24_ohm"
.endc
.end
