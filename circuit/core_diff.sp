*===============================================================================
* core_diff.sp  Input stage and active-balun output stage
*===============================================================================

.subckt core_diff lb e1 c1 s1 e2p e2n tail c2p c2n s2 rfoutp rfoutn bias1 bias2
+ casc casc_lo vdda vss

*---- input stage ----------------------------------------------------------------
XCin   lb    b1    cap_cmim  w=28u l=28u          ; 1.2 pF, input DC block
XRB1   bias1 b1    vss  rppd  w=1u l=7.5u         ; 2 kohm base feed
XQ1a   m1    b1    e1   vss  npn13G2  Nx=10       ; 1.5 mA each, 3 mA stage
XQ1b   m1    b1    e1   vss  npn13G2  Nx=10
XQ2a   c1    cb1   m1   vss  npn13G2  Nx=10       ; cascode
XQ2b   c1    cb1   m1   vss  npn13G2  Nx=10
XQ2sa  s1    cbs   m1   vss  npn13G2  Nx=6        ; steering cascode, as in the single-ended core
XQ2sb  s1    cbs   m1   vss  npn13G2  Nx=6
XQ2sc  s1    cbs   m1   vss  npn13G2  Nx=6
XQ2sd  s1    cbs   m1   vss  npn13G2  Nx=6
XQ2se  s1    cbs   m1   vss  npn13G2  Nx=6
XQ2sf  s1    cbs   m1   vss  npn13G2  Nx=6
XRf1   c1    f1    vss  rppd  w=2u l=3.5u         ; 490 ohm shunt feedback
XCf1   f1    b1    cap_cmim  w=15u l=15u          ; 0.35 pF, as in the single-ended core
XRL1   c1    s1    vss  rppd  w=2u l=2.1u         ; 300 ohm, sets the peak's Q

*---- interstage -----------------------------------------------------------------
XCc    c1    b2p   cap_cmim  w=26u l=26u          ; 1 pF coupling

*---- balun, p side --------------------------------------------------------------
XRB2p  bias2 b2p   vss  rppd  w=1u l=4.9u         ; 1.333 kohm base feed
XQ3pa  m2p   b2p   e2p  vss  npn13G2  Nx=10       ; 1.5 mA each, 4.5 mA a side
XQ3pb  m2p   b2p   e2p  vss  npn13G2  Nx=10
XQ3pc  m2p   b2p   e2p  vss  npn13G2  Nx=10
XQ4pa  c2p   cb2   m2p  vss  npn13G2  Nx=10       ; cascode
XQ4pb  c2p   cb2   m2p  vss  npn13G2  Nx=10
XQ4pc  c2p   cb2   m2p  vss  npn13G2  Nx=10
XRf2p  c2p   f2p   vss  rppd  w=2u l=3.97u        ; 550 ohm shunt feedback
XCf2p  f2p   b2p   cap_cmim  w=26u l=26u          ; 1 pF feedback DC block
XRL2p  c2p   s2    vss  rppd  w=2u l=2.66u        ; 380 ohm, sets the peak's Q
XCoutp c2p   rfoutp cap_cmim  w=36u l=36u         ; 2 pF output DC block

*---- balun, n side --------------------------------------------------------------
* The n side's base is held at AC ground, so its feedback resistor is a plain
* load on c2n. Q3p's base-collector capacitance adds current from the driven
* base to the p side alone, 0.5 dB at 12 GHz rising to 2.7 dB at 24 GHz, so
* the n side is loaded less and its coil is larger (L_C2n 1.1 nH).
XRB2n  bias2 b2n   vss  rppd  w=1u l=4.9u         ; 1.333 kohm base feed
XCbn   b2n   vss   cap_cmim  w=36u l=36u          ; 2 pF, AC ground of the n bases, 2.7 ns behind R_B2n
XQ3na  m2n   b2n   e2n  vss  npn13G2  Nx=10
XQ3nb  m2n   b2n   e2n  vss  npn13G2  Nx=10
XQ3nc  m2n   b2n   e2n  vss  npn13G2  Nx=10
XQ4na  c2n   cb2   m2n  vss  npn13G2  Nx=10
XQ4nb  c2n   cb2   m2n  vss  npn13G2  Nx=10
XQ4nc  c2n   cb2   m2n  vss  npn13G2  Nx=10
XRf2n  c2n   f2n   vss  rppd  w=2u l=6.67u        ; 900 ohm
XCf2n  f2n   b2n   cap_cmim  w=26u l=26u
XRL2n  c2n   s2    vss  rppd  w=2u l=3.43u        ; 480 ohm
XCoutn c2n   rfoutn cap_cmim  w=36u l=36u

*---- tail -------------------------------------------------------------------------
* The tail capacitor puts the tail's resonance with L_T near 13.5 GHz. Above
* it the tail is capacitive, so the n side's share of the signal current
* rises towards 24 GHz and cancels the rise of Q3p's feedthrough. Tuned near
* 20 GHz, as first sized, the amplitude imbalance reached 2 dB at 24 GHz.
XCt    tail  vss   cap_cmim  w=7.5u l=7.5u        ; 85 fF, 420 and 90 ohm at 12 and 24 GHz

*---- cascode bases ----------------------------------------------------------------
XRcb1  casc  cb1   vss  rppd  w=1u l=0.5u         ; 200 ohm, isolates the stages
XCcb1s cb1   s1    cap_cmim  w=32.6u l=32.6u      ; 1.6 pF
XCcb1g cb1   vss   cap_cmim  w=16.3u l=16.3u      ; 0.4 pF
XRcbs  casc_lo cbs vss  rppd  w=1u l=3.6u         ; 1 kohm, as in the single-ended core
XCcbss cbs   s1    cap_cmim  w=32.6u l=32.6u      ; 1.6 pF
XCcbsg cbs   vss   cap_cmim  w=16.3u l=16.3u      ; 0.4 pF
XRcb2  casc  cb2   vss  rppd  w=1u l=0.5u         ; both sides' cascodes
XCcb2s cb2   s2    cap_cmim  w=32.6u l=32.6u
XCcb2g cb2   vss   cap_cmim  w=16.3u l=16.3u

*---- stage supplies ---------------------------------------------------------------
* Each balun side has its own 63 ohm resistor and pair of capacitors on the
* shared s2, so each resistor carries the single-ended stage's 4.5 mA.
XRs1   vdda  s1    vss  rsil  w=4u l=25u          ; 46 ohm, 0.14 V
XCs1a  s1    vss   cap_cmim  w=58u l=58u          ; 5 pF
XCs1b  s1    vss   cap_cmim  w=58u l=58u
XRs2p  vdda  s2    vss  rsil  w=4u l=35u          ; 63 ohm, 0.28 V
XCs2pa s2    vss   cap_cmim  w=58u l=58u
XCs2pb s2    vss   cap_cmim  w=58u l=58u
XRs2n  vdda  s2    vss  rsil  w=4u l=35u
XCs2na s2    vss   cap_cmim  w=58u l=58u
XCs2nb s2    vss   cap_cmim  w=58u l=58u

*---- estimated wire loads -----------------------------------------------------------
* Taken from the drawn single-ended core's extraction of the matching nets.
Cwb1   b1    vss   25f
Cwc1   c1    vss   15f
Cwe1   e1    vss   12f
Cwb2p  b2p   vss   23f
Cwc2p  c2p   vss   19f
Cwe2p  e2p   vss   18f
Cwb2n  b2n   vss   23f
Cwc2n  c2n   vss   19f
Cwe2n  e2n   vss   18f
Cwt    tail  vss   20f
Cwm2p  m2p   c2p   8f
Cwm2n  m2n   c2n   8f
* The steering cascode's, from the single-ended core redrawn with it: all of
* cbs, and only the part of m1 that Q2s and its riser added. Those to cbs
* and s1 are from the drawing with Q2s of Nx = 6; m1's part to vss is from
* the earlier drawing with Nx = 10.
Cwcbs  cbs   vss   23f
Cwcbss cbs   s1    5f
Cwm1b  m1    cbs   10f
Cwm1s  m1    s1    11f
Cwm1   m1    vss   14f
.ends core_diff
