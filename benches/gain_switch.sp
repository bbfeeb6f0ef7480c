* gain_switch.sp  casc_lo against casc through enable and both mode changes
*===============================================================================
* gain_switch.sp  casc_lo against casc through enable and both mode changes
*===============================================================================

.include ../circuit/bias.sp
.include ../circuit/level_shifter.sp
.include ../circuit/gain_switch.sp

*---- bench parameters -----------------------------------------------------------
.param t_lo  = 400n                               ; gain_lo rises
.param t_hi  = 800n                               ; gain_lo falls
.param t_end = 1200n
.param band  = 5m                                 ; casc_lo settled against its final value
.param drive = 0.2                                ; gate drive that counts as on

*---- supplies, enable and reference -----------------------------------------------
* vdda comes up in 5 ns at t = 0, as behind the power switch, while vdd and
* with it both level shifters stay up.
Vdd     vdd       0         {vdd}
Vddl    vddl      0         {vddl}
Vdda    vdda_src  0         pwl(0 0 5n {vdd})
Rdda    vdda_src  vdda      0.1
Ven     en_src    0         pwl(0 0 0.5n {vdd})
Ren     en_src    en_hv     1k
Venb    enb_src   0         pwl(0 {vdd} 0.5n 0)
Renb    enb_src   en_hv_b   1k
Iref    vdd       iref      pwl(0 0 2n 150u)
Rref    vdd       iref      100meg

*---- generator ----------------------------------------------------------------------
Xbias   vdda  0  iref  en_hv  en_hv_b  bline  filt1  filt2  twin  casc  pgate  half  bias

*---- stage devices under casc and casc_lo -------------------------------------------
* The core without its RF parts: coils are shorts, and every collector sits
* on its stage supply, which follows vdda through the core's own resistor and
* capacitor. The ammeters split the input stage's current between Q2 and Q2s.
XRB1    filt1     b1        0         rppd      w=1u  l=7.5u
XQ1a    m1        b1        0         0         npn13G2   Nx=10
XQ1b    m1        b1        0         0         npn13G2   Nx=10
Vq2     s1        c1        0
XQ2a    c1        cb1       m1        0         npn13G2   Nx=10
XQ2b    c1        cb1       m1        0         npn13G2   Nx=10
Vq2s    s1        c1s       0
XQ2sa   c1s       cbs       m1        0         npn13G2   Nx=6
XQ2sb   c1s       cbs       m1        0         npn13G2   Nx=6
XQ2sc   c1s       cbs       m1        0         npn13G2   Nx=6
XQ2sd   c1s       cbs       m1        0         npn13G2   Nx=6
XQ2se   c1s       cbs       m1        0         npn13G2   Nx=6
XQ2sf   c1s       cbs       m1        0         npn13G2   Nx=6
XRcb1   casc      cb1       0         rppd      w=1u  l=0.5u
XCcb1s  cb1       s1        cap_cmim  w=32.6u   l=32.6u
XCcb1g  cb1       0         cap_cmim  w=16.3u   l=16.3u
XRcbs   casc_lo   cbs       0         rppd      w=1u  l=3.6u
XCcbss  cbs       s1        cap_cmim  w=32.6u   l=32.6u
XCcbsg  cbs       0         cap_cmim  w=16.3u   l=16.3u
XRs1    vdda      s1        0         rsil      w=4u  l=25u
XCs1a   s1        0         cap_cmim  w=58u     l=58u
XCs1b   s1        0         cap_cmim  w=58u     l=58u

XRB2    filt2     b2        0         rppd      w=1u  l=4.9u
XQ3a    m2        b2        0         0         npn13G2   Nx=10
XQ3b    m2        b2        0         0         npn13G2   Nx=10
XQ3c    m2        b2        0         0         npn13G2   Nx=10
XQ4a    s2        cb2       m2        0         npn13G2   Nx=10
XQ4b    s2        cb2       m2        0         npn13G2   Nx=10
XQ4c    s2        cb2       m2        0         npn13G2   Nx=10
XRcb2   casc      cb2       0         rppd      w=1u  l=0.5u
XCcb2s  cb2       s2        cap_cmim  w=32.6u   l=32.6u
XCcb2g  cb2       0         cap_cmim  w=16.3u   l=16.3u
XRs2    vdda      s2        0         rsil      w=4u  l=35u
XCs2a   s2        0         cap_cmim  w=58u     l=58u
XCs2b   s2        0         cap_cmim  w=58u     l=58u

*---- gain_lo through its level shifter ----------------------------------------------
* casc_lo's level is casc plus kT/q ln(130/120), because the copy runs at
* 1.08 times the generator's current.
Bcopy   copy_offset 0       v = -8.617333e-5*(temper + 273.15)*ln(130/120)

Vgain   gain_src  0         pwl(0 0 {t_lo} 0 {t_lo+100p} {vddl} {t_hi} {vddl} {t_hi+100p} 0)
Rgain   gain_src  gain_a    50
Xbuf    gain_lo   gain_a    vddl      0         sg13g2_buf_2
Xls     vdd  vddl  0  gain_lo  lo_hv  lo_hv_b  level_shifter

*---- block --------------------------------------------------------------------------
Vsup    vdda      vdda_dut  0
Vhalf   half      half_dut  0
Xdut    vdda_dut  0  pgate  half_dut  lo_hv  lo_hv_b  casc_lo  gain_switch

.csparam t_lo={t_lo} t_hi={t_hi} t_end={t_end} band={band} drive={drive} logic={vddl}

.control
tran 0.1n 1200n

let gain_half = logic/2
meas tran t_rise when v(gain_lo)=$&gain_half rise=1
meas tran t_fall when v(gain_lo)=$&gain_half fall=1

*---- settling into low gain -------------------------------------------------------
let t_lo_end = t_hi - 5n
let t_hi_end = t_end - 5n
let level = v(casc_lo) - v(casc) + v(copy_offset)
meas tran offset find level at=$&t_lo_end
meas tran casc_lo_final find v(casc_lo) at=$&t_lo_end
let error_abs = abs(v(casc_lo) - casc_lo_final)
meas tran t_settled when error_abs=$&band cross=last from=$&t_lo to=$&t_lo_end
let settle_ns = (t_settled - t_rise)*1e9
let offset_mv = offset*1e3

*---- casc and cb2 through both changes --------------------------------------------
let t_before_lo = t_lo - 5n
let t_before_hi = t_hi - 5n
meas tran casc_lo_ref find v(casc) at=$&t_before_lo
meas tran casc_hi_ref find v(casc) at=$&t_before_hi
meas tran casc_lo_max max v(casc) from=$&t_lo to=$&t_hi
meas tran casc_lo_min min v(casc) from=$&t_lo to=$&t_hi
meas tran casc_hi_max max v(casc) from=$&t_hi to=$&t_end
meas tran casc_hi_min min v(casc) from=$&t_hi to=$&t_end
meas tran cb2_lo_ref find v(cb2) at=$&t_before_lo
meas tran cb2_hi_ref find v(cb2) at=$&t_before_hi
meas tran cb2_lo_max max v(cb2) from=$&t_lo to=$&t_hi
meas tran cb2_lo_min min v(cb2) from=$&t_lo to=$&t_hi
meas tran cb2_hi_max max v(cb2) from=$&t_hi to=$&t_end
meas tran cb2_hi_min min v(cb2) from=$&t_hi to=$&t_end
let casc_move = abs(casc_lo_max - casc_lo_ref)
if abs(casc_lo_min - casc_lo_ref) > casc_move
  let casc_move = abs(casc_lo_min - casc_lo_ref)
end
if abs(casc_hi_max - casc_hi_ref) > casc_move
  let casc_move = abs(casc_hi_max - casc_hi_ref)
end
if abs(casc_hi_min - casc_hi_ref) > casc_move
  let casc_move = abs(casc_hi_min - casc_hi_ref)
end
let cb2_move = abs(cb2_lo_max - cb2_lo_ref)
if abs(cb2_lo_min - cb2_lo_ref) > cb2_move
  let cb2_move = abs(cb2_lo_min - cb2_lo_ref)
end
if abs(cb2_hi_max - cb2_hi_ref) > cb2_move
  let cb2_move = abs(cb2_hi_max - cb2_hi_ref)
end
if abs(cb2_hi_min - cb2_hi_ref) > cb2_move
  let cb2_move = abs(cb2_hi_min - cb2_hi_ref)
end
let casc_move_mv = casc_move*1e3
let cb2_move_mv = cb2_move*1e3

*---- back to high gain ------------------------------------------------------------
meas tran casc_lo_settled find v(casc_lo) at=$&t_before_hi
let casc_lo_released = casc_lo_settled - 0.1
meas tran t_released when v(casc_lo)=$&casc_lo_released fall=1 from=$&t_hi
let release_ns = (t_released - t_fall)*1e9
let into_half = -i(vhalf)
meas tran half_peak max into_half from=$&t_hi to=$&t_end
let half_current_ua = half_peak*1e6
meas tran half_ref find v(half) at=$&t_before_hi
meas tran half_max max v(half) from=$&t_hi to=$&t_end
let half_move_mv = (half_max - half_ref)*1e3

*---- supply current -------------------------------------------------------------
let t_hg_from = t_lo - 50n
let t_lg_from = t_hi - 50n
let t_end_from = t_end - 50n
meas tran supply_hg avg i(vsup) from=$&t_hg_from to=$&t_before_lo
meas tran supply_lg avg i(vsup) from=$&t_lg_from to=$&t_before_hi
meas tran supply_back avg i(vsup) from=$&t_end_from to=$&t_hi_end
let supply_hg_ua = supply_hg*1e6
if supply_back > supply_hg
  let supply_hg_ua = supply_back*1e6
end
let supply_lg_ua = supply_lg*1e6

*---- break-before-make ------------------------------------------------------------
* The hold gate is a transmission gate between casc_lo and hold_mid, so its
* drive is the larger of its NMOS's against half and its PMOS's from
* casc_lo. The copy's switch is driven against vdda, which is at least its
* source.
let hold_n = v(xdut.hold) - v(half)
let hold_p = v(casc_lo) - v(xdut.hold_off)
let hold_drive = (hold_n + hold_p + abs(hold_n - hold_p))/2
let copy_drive = v(vdda) - v(xdut.copy_off)
meas tran t_hold_off when hold_drive=$&drive fall=1 from=$&t_lo
meas tran t_copy_on when copy_drive=$&drive rise=1 from=$&t_lo
meas tran t_copy_off when copy_drive=$&drive fall=1 from=$&t_hi
meas tran t_hold_on when hold_drive=$&drive rise=1 from=$&t_hi
let gap_lo_ns = (t_copy_on - t_hold_off)*1e9
let gap_hi_ns = (t_hold_on - t_copy_off)*1e9
let gap_ns = gap_lo_ns
if gap_hi_ns < gap_ns
  let gap_ns = gap_hi_ns
end

*---- enable and steering ----------------------------------------------------------
let excess = v(casc_lo) - v(casc) + 0.2
meas tran t_enable when excess=0 cross=last from=0 to=$&t_before_lo
let enable_ns = t_enable*1e9
meas tran casc_lo_peak max v(casc_lo) from=0 to=100n
let under_half = v(half) - v(casc_lo)
meas tran under_half_max max under_half from=10n to=$&t_end
let under_half_mv = under_half_max*1e3
let q2s_reverse = v(m1) - v(cbs)
meas tran q2s_reverse_max max q2s_reverse from=10n to=$&t_end
let q2s_reverse_mv = q2s_reverse_max*1e3
let replica_reverse = v(xdut.half_buf) - v(casc_lo)
meas tran replica_reverse_max max replica_reverse from=0 to=$&t_end
let replica_reverse_mv = replica_reverse_max*1e3
meas tran q2s_vbe find v(cbs) at=$&t_before_lo
meas tran m1_hg find v(m1) at=$&t_before_lo
let q2s_vbe_hg_mv = (q2s_vbe - m1_hg)*1e3
meas tran i_q2 find i(vq2) at=$&t_before_hi
meas tran i_q2s find i(vq2s) at=$&t_before_hi
let steer = i_q2s/(i_q2 + i_q2s)

print settle_ns offset_mv casc_move_mv cb2_move_mv release_ns half_current_ua half_move_mv
print supply_hg_ua supply_lg_ua gap_lo_ns gap_hi_ns gap_ns
print enable_ns casc_lo_peak under_half_mv q2s_reverse_mv replica_reverse_mv q2s_vbe_hg_mv steer
.endc
.end
