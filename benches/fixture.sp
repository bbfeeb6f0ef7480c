*===============================================================================
* fixture.sp  Bench supplies and receiver reference of the amplifier
*===============================================================================

.param lsup=1n

*---- supplies ---------------------------------------------------------------------
Vdd     vdd_src   0         {vdd}
Rdd     vdd_src   vdd_r     0.1
Ldd     vdd_r     vdd       {lsup}
Vddl    vddl_src  0         {vddl}
Rddl    vddl_src  vddl_r    0.1
Lddl    vddl_r    vddl      {lsup}

*---- receiver reference -------------------------------------------------------------
* The receiver's bias generator hangs from vdd and follows en. Each bench
* drives ref_on from 0 to 1 V with 2 ns edges.
Gref    vdd       iref      ref_on    0         150u
Rref    vdd       iref      100meg
Cref    vdd       iref      0.2p

*---- gain mode ----------------------------------------------------------------------
* gain_lo is held at gain_lo_on x vddl. A mode-change bench sets the times at
* which it rises and falls; the defaults lie far beyond every run.
.param gain_lo_on   = 0
.param gain_lo_up   = 1
.param gain_lo_down = 2
.param gain_lo_rest = {gain_lo_on*vddl}
Vgl     gain_src  0         pwl(0 {gain_lo_rest} {gain_lo_up} {gain_lo_rest} {gain_lo_up+100p} {vddl}
+                             {gain_lo_down} {vddl} {gain_lo_down+100p} {gain_lo_rest})
Rgl     gain_src  gain_lo   50
