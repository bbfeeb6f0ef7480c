* power_switch.sp  Header drop at 14.5 mA and vdda ramp of the power switch
*===============================================================================
* power_switch.sp  Header drop at 14.5 mA and vdda ramp of the power switch
*===============================================================================

*---- header drop --------------------------------------------------------------
Xdut    vdd       vdda      0         en_hv     en_hv_b   power_switch
Vdd     vdd_src   0         {vdd}
Rdd     vdd_src   vdd       0.1
Ven     en_src    0         {vdd}
Ren     en_src    en_hv     1k
Renb    en_hv_b   0         1k
Iload   vdda      0         14.5m

*---- ramp ---------------------------------------------------------------------
* A second switch is enabled at 1 ns into 20 pF and a resistor that draws
* 14.5 mA once vdda is up.
Xramp   vdd_r     vdda_r    0         en_r      en_r_b    power_switch
Vdd_r   vdd_r_src 0         {vdd}
Rdd_r   vdd_r_src vdd_r     0.1
Ven_r   en_r_src  0         pulse(0 {vdd} 1n 0.2n 0.2n 1 2)
Ren_r   en_r_src  en_r      1k
Venb_r  enb_r_src 0         pulse({vdd} 0 1n 0.2n 0.2n 1 2)
Renb_r  enb_r_src en_r_b    1k
Cload_r vdda_r    0         20p
Rload_r vdda_r    0         {vdd/14.5m}

.control
op
let header_drop_mv = 1000*(v(vdd) - v(vdda))
print header_drop_mv

tran 20p 40n
meas tran vdda_t10 when v(vdda_r)=0.1*v(vdd_r) rise=1
meas tran vdda_t90 when v(vdda_r)=0.9*v(vdd_r) rise=1
let vdda_ramp_ns = 1e9*(vdda_t90 - vdda_t10)
let vdda_delay_ns = 1e9*(vdda_t90 - 1n)
print vdda_ramp_ns vdda_delay_ns
.endc
.end
