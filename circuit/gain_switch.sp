*===============================================================================
* gain_switch.sp  Steering-cascode base drive for the low-gain mode
*===============================================================================

* Junction areas and perimeters of every sg13_hv device come from the kit's
* subcircuit, which computes them from w and ng when as is left at zero.

.subckt gain_switch vdda vss pgate half lo_hv lo_hv_b casc_lo

*---- break-before-make --------------------------------------------------------
* Each switch is released by the other's gate, so the copy only starts once
* hold is down and hold only rises once copy_off is up, whatever the skew of
* lo_hv and lo_hv_b. The weak pull-ups set the gap.
XMa1    copy_off  lo_hv     vdda      vdda  sg13_hv_pmos  w=1u    l=0.4u   ng=1
XMa2    copy_off  hold_off  vdda      vdda  sg13_hv_pmos  w=1u    l=0.4u   ng=1
XMa3    copy_off  lo_hv     nand_a    vss   sg13_hv_nmos  w=1u    l=2u     ng=1
XMa4    nand_a    hold_off  vss       vss   sg13_hv_nmos  w=1u    l=2u     ng=1
XMb1    hold_b    lo_hv_b   vdda      vdda  sg13_hv_pmos  w=1u    l=0.4u   ng=1
XMb2    hold_b    copy_off  vdda      vdda  sg13_hv_pmos  w=1u    l=0.4u   ng=1
XMb3    hold_b    lo_hv_b   nand_b    vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1
XMb4    nand_b    copy_off  vss       vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1
XMh1    hold      hold_b    vdda      vdda  sg13_hv_pmos  w=0.5u  l=2u     ng=1   ; slow rise, hold after copy_off
XMh2    hold      hold_b    vss       vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1
XMo1    hold_off  hold      vdda      vdda  sg13_hv_pmos  w=0.5u  l=2u     ng=1   ; slow rise, copy after hold
XMo2    hold_off  hold      vss       vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1

*---- low gain: copy of the cascode-base generator -----------------------------
* The copy runs at 1.08 times XMp2's current into a replica like XQr, so
* casc_lo sits a few mV over casc, and the six steering devices, 36
* emitters against Q2's 20, take about 2.2 parts to Q2's one behind the
* core's 1 kohm base feed. With the copy at the generator's current and
* devices of Nx = 10 the step was 11.6 dB at slow and the low-gain S21
* 0.3 dB at 12 GHz; the ratio tracks temperature, so the step holds 8 dB
* at fast as well. The switch sits in the drain, where its drop costs only
* the copy's output resistance.
XMc     copy_drain pgate    vdda      vdda  sg13_hv_pmos  w=130u  l=1u     ng=13
XMcs    casc_lo   copy_off  copy_drain vdda sg13_hv_pmos  w=10u   l=0.4u   ng=2
XQr     casc_lo   casc_lo   half_buf  vss   npn13G2  Nx=1
XRk     casc_lo   half_buf  vss       rppd  w=1u    l=37.755u  b=9             ; 100 kohm, as in the bias block

*---- follower of half ---------------------------------------------------------
* The replica returns its current into half_buf and never into half: through
* the divider's 690 ohm, 150 uA would lift half and casc with it by 100 mV.
* One stage with a 1 : 6 mirror as the sink, so the sink's gate sits on a
* diode and needs no slewing when the copy turns on. Each side of the pair
* carries a sixth of the sink's current. The tail is 3 % under a third of the
* copy, because the sink takes the copy's current less the base current of
* the steering devices. The offset then stays within 2.2 mV at every corner.
XMt     tail_feed pgate     vdda      vdda  sg13_hv_pmos  w=42.025u l=1u   ng=5
XMts    tail      copy_off  tail_feed vdda  sg13_hv_pmos  w=4u    l=0.4u   ng=1
XMin1   sink_gate half      tail      tail  sg13_hv_pmos  w=40u   l=1u     ng=4
XMin2   spill     half_buf  tail      tail  sg13_hv_pmos  w=40u   l=1u     ng=4
XMd1    sink_gate sink_gate vss       vss   sg13_hv_nmos  w=8u    l=1u     ng=1
XMd2    spill     spill     vss       vss   sg13_hv_nmos  w=8u    l=1u     ng=1
XMs     half_buf  sink_gate vss       vss   sg13_hv_nmos  w=48u   l=1u     ng=6
XMcl    sink_gate copy_off  vss       vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1
* The pair's gates take charge from half when the tail turns on and off. A
* capacitive divider in the ratio of XRh1 to XRh2 absorbs it, and half still
* follows vdda through enable.
XChu    vdda      half      cap_cmim  w=31.6u l=31.6u                          ; 1.5 pF
XChd    half      vss       cap_cmim  w=40.8u l=40.8u                          ; 2.5 pF

*---- high gain: weak hold at half ---------------------------------------------
* The resistor is bounded both ways. Above it, casc_lo comes down too late
* after enable lifts it through the core's 1.6 pF to s1. Below it, the charge
* of casc_lo flows into half too fast when low gain ends and lifts casc.
* The transmission gate sits on the casc_lo side, so neither its channel
* charge nor that of hold_mid is dumped into half.
XMhn    casc_lo   hold      hold_mid  vss   sg13_hv_nmos  w=2u    l=0.45u  ng=1
XMhp    hold_mid  hold_off  casc_lo   vdda  sg13_hv_pmos  w=2u    l=0.4u   ng=1
XRh     hold_mid  half      vss       rppd  w=1u    l=22.6u  b=3               ; 24 kohm

*---- enable kick --------------------------------------------------------------
* While vdda ramps, s1 lifts cbs through the core's 1.6 pF far faster than
* the hold can take it down, and the steering devices pull m1 up while Q1 is
* still off. A high-pass of vdda shorts casc_lo to half for about 20 ns
* after each fast ramp, in either mode. A slow supply ramp lifts cbs too
* little to need it and gives no pulse.
XCkick  vdda      kick      cap_cmim  w=26u   l=26u                            ; 1 pF, 40 ns with XRkick
XRkick  kick      vss       vss       rppd  w=1u    l=37.755u  b=3             ; 40 kohm
XMkick  casc_lo   kick      half      vss   sg13_hv_nmos  w=20u   l=0.45u  ng=4  ; cbs within 0.3 V of half at fast

.ends gain_switch
