* level_shifter.sp  Delay of the level shifter into the boost shifter's load
*===============================================================================
* level_shifter.sp  Delay of the level shifter into the boost shifter's load
*===============================================================================

.include ../circuit/level_shifter.sp

Xdut    vdd  vddl  0  in  out  out_b  level_shifter

*---- supplies --------------------------------------------------------------------
Vdd     vdd       0         {vdd}
Vddl    vddl      0         {vddl}

*---- input -----------------------------------------------------------------------
* The differential amplifier drives the boost shifter from sg13g2_buf_2.
Vsrc    src       0         pulse(0 {vddl} 2n 100p 100p 10n 40n)
Rsrc    src       a         50
Xbuf    in        a         vddl      0         sg13g2_buf_2

*---- boost_hv: NMOS gates of the booster and the pair's booster ----------------------
* Sources, drains and bulks sit on the rails. In the boosters they sit near
* bline and casc, where the channels invert over less of the swing, so the
* rails give the heavier load.
Xbst_n1   0    out    0    0    sg13_hv_nmos  w=10u   l=0.45u  ng=2
Xbst_n2   0    out    0    0    sg13_hv_nmos  w=15u   l=0.45u  ng=3
Xbst_nt   0    out    0    0    sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
Xpair_n1  0    out    0    0    sg13_hv_nmos  w=30u   l=0.45u  ng=6
Xpair_nt  0    out    0    0    sg13_hv_nmos  w=0.5u  l=0.45u  ng=1

*---- boost_hv_b: PMOS gates of the booster and the pair's booster --------------------
Xbst_p1   vdd  out_b  vdd  vdd  sg13_hv_pmos  w=10u   l=0.4u   ng=2
Xbst_p2   vdd  out_b  vdd  vdd  sg13_hv_pmos  w=15u   l=0.4u   ng=3
Xbst_pt   vdd  out_b  vdd  vdd  sg13_hv_pmos  w=0.5u  l=0.4u   ng=1
Xbst_pu   vdd  out_b  vdd  vdd  sg13_hv_pmos  w=80u   l=0.4u   ng=16
Xbst_pd   vdd  out_b  vdd  vdd  sg13_hv_pmos  w=80u   l=0.4u   ng=16
Xpair_p1  vdd  out_b  vdd  vdd  sg13_hv_pmos  w=30u   l=0.4u   ng=6
Xpair_pt  vdd  out_b  vdd  vdd  sg13_hv_pmos  w=0.5u  l=0.4u   ng=1

*---- wire estimate ---------------------------------------------------------------
Cwire_out    out    0    50f                                      ; estimate of the route to both boosters
Cwire_out_b  out_b  0    50f

.csparam low_half={vddl/2} high_half={vdd/2}

.control
tran 2p 24n
meas tran out_rise   trig v(in) val=$&low_half rise=1 targ v(out)   val=$&high_half rise=1
meas tran out_fall   trig v(in) val=$&low_half fall=1 targ v(out)   val=$&high_half fall=1
meas tran out_b_fall trig v(in) val=$&low_half rise=1 targ v(out_b) val=$&high_half fall=1
meas tran out_b_rise trig v(in) val=$&low_half fall=1 targ v(out_b) val=$&high_half rise=1
let out_rise_ns   = out_rise*1e9
let out_fall_ns   = out_fall*1e9
let out_b_fall_ns = out_b_fall*1e9
let out_b_rise_ns = out_b_rise*1e9
let delay_ns = out_rise_ns
if out_fall_ns > delay_ns
  let delay_ns = out_fall_ns
end
if out_b_fall_ns > delay_ns
  let delay_ns = out_b_fall_ns
end
if out_b_rise_ns > delay_ns
  let delay_ns = out_b_rise_ns
end
print out_rise_ns out_fall_ns out_b_fall_ns out_b_rise_ns delay_ns
.endc
.end
