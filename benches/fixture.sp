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
