*===============================================================================
* core.sp  Stagger-tuned cascode stages of the amplifier
*===============================================================================

.subckt core lb e1 c1 s1 e2 c2 s2 rfout bias1 bias2 casc casc_lo vdda vss

*---- input stage ----------------------------------------------------------------
XCin   lb    b1    cap_cmim  w=28u l=28u          ; 1.2 pF, input DC block
XRB1   bias1 b1    vss  rppd  w=1u l=7.5u         ; 2 kohm base feed
XQ1a   m1    b1    e1   vss  npn13G2  Nx=10       ; 1.5 mA each, 3 mA stage
XQ1b   m1    b1    e1   vss  npn13G2  Nx=10
XQ2a   c1    cb1   m1   vss  npn13G2  Nx=10       ; cascode
XQ2b   c1    cb1   m1   vss  npn13G2  Nx=10
* In low gain the steering cascode takes about 2.1 mA of the stage's 3 mA
* into s1 (2.2 to 1 against Q2 at tt). In high gain its bases sit at m1's
* level, where it is off with no forward and almost no reverse bias, and its
* junctions load m1: through them m1 shunts Q2's own noise to ground at the
* top of the band. At slow_bcs_rc_hot, where the noise figure is highest,
* six devices of Nx = 10 cost 0.7 dB and of Nx = 6 0.4 dB; the gain switch's
* copy sets casc_lo a few mV over casc so that the smaller area still takes
* the same share.
XQ2sa  s1    cbs   m1   vss  npn13G2  Nx=6        ; steering cascode
XQ2sb  s1    cbs   m1   vss  npn13G2  Nx=6
XQ2sc  s1    cbs   m1   vss  npn13G2  Nx=6
XQ2sd  s1    cbs   m1   vss  npn13G2  Nx=6
XQ2se  s1    cbs   m1   vss  npn13G2  Nx=6
XQ2sf  s1    cbs   m1   vss  npn13G2  Nx=6
XRf1   c1    f1    vss  rppd  w=2u l=3.5u         ; 490 ohm shunt feedback
* Cf1 is small because a stage-1 current step moves c1 through Rs1, and
* Cf1 feeds that back to b1, whose only DC path is R_B1: at 1 pF the wake-up
* took 36 ns at slow_cold. 0.35 pF is 38 ohm at 12 GHz beside R_f1.
XCf1   f1    b1    cap_cmim  w=15u l=15u          ; 0.35 pF feedback DC block
XRL1   c1    s1    vss  rppd  w=2u l=1.93u        ; 285 ohm, sets the peak's Q

*---- interstage -----------------------------------------------------------------
XCc    c1    b2    cap_cmim  w=26u l=26u          ; 1 pF coupling

*---- output stage ---------------------------------------------------------------
XRB2   bias2 b2    vss  rppd  w=1u l=4.9u         ; 1.333 kohm base feed
XQ3a   m2    b2    e2   vss  npn13G2  Nx=10       ; 1.5 mA each, 4.5 mA stage
XQ3b   m2    b2    e2   vss  npn13G2  Nx=10
XQ3c   m2    b2    e2   vss  npn13G2  Nx=10
XQ4a   c2    cb2   m2   vss  npn13G2  Nx=10       ; cascode
XQ4b   c2    cb2   m2   vss  npn13G2  Nx=10
XQ4c   c2    cb2   m2   vss  npn13G2  Nx=10
XRf2   c2    f2    vss  rppd  w=2u l=2.8u         ; 400 ohm shunt feedback
XCf2   f2    b2    cap_cmim  w=26u l=26u          ; 1 pF feedback DC block
XRL2   c2    s2    vss  rppd  w=2u l=2.47u        ; 355 ohm, sets the peak's Q
XCout  c2    rfout cap_cmim  w=36u l=36u          ; 2 pF output DC block

*---- cascode bases ----------------------------------------------------------------
* The decoupling is split between the stage supply and vss in about the ratio
* of casc to vdda, so casc follows vdda through enable and power-down and no
* cascode sees the whole supply while the generator catches up.
XRcb1  casc  cb1   vss  rppd  w=1u l=0.5u         ; 200 ohm, isolates the stages
XCcb1s cb1   s1    cap_cmim  w=32.6u l=32.6u      ; 1.6 pF
XCcb1g cb1   vss   cap_cmim  w=16.3u l=16.3u      ; 0.4 pF
* The steering base feed is 1 kohm, five times Rcb1. With the 2 pF at cbs it
* filters the copy's current step on casc_lo when vdd steps in low gain;
* its drop of a few mV at the steering devices' base current is trimmed
* out by the copy's current (circuit/gain_switch.sp).
XRcbs  casc_lo cbs vss  rppd  w=1u l=3.6u         ; 1 kohm
XCcbss cbs   s1    cap_cmim  w=32.6u l=32.6u      ; 1.6 pF
XCcbsg cbs   vss   cap_cmim  w=16.3u l=16.3u      ; 0.4 pF
XRcb2  casc  cb2   vss  rppd  w=1u l=0.5u
XCcb2s cb2   s2    cap_cmim  w=32.6u l=32.6u
XCcb2g cb2   vss   cap_cmim  w=16.3u l=16.3u

*---- stage supplies ---------------------------------------------------------------
* Each collector coil returns to its own capacitor, behind a series resistor
* that also damps the 1.6 GHz resonance of 10 pF with the supply's 1 nH. The
* resistor is long on purpose: on a supply step, a stage's own current change
* pulls its collector back through it, so less of the step reaches the RF
* bases through Cf1, Cc and Cf2. It costs 0.14 and 0.28 V of collector
* headroom. Rs1 is the shorter, because through Cf1 it also slows the input
* stage's wake-up.
XRs1   vdda  s1    vss  rsil  w=4u l=25u          ; 46 ohm, 0.14 V
XCs1a  s1    vss   cap_cmim  w=58u l=58u          ; 5 pF
XCs1b  s1    vss   cap_cmim  w=58u l=58u
XRs2   vdda  s2    vss  rsil  w=4u l=35u          ; 63 ohm, 0.28 V
XCs2a  s2    vss   cap_cmim  w=58u l=58u
XCs2b  s2    vss   cap_cmim  w=58u l=58u

.ends core
