==========================
bigbandlna design failures
==========================

Each design failure met while the circuit was built is kept here with its
cause and its fix. Runs are ``signoff sim signoff/bigbandlna.toml BENCH`` at
the corner named.

1 Bias and booster
==================

1.1 Loop margin of 21 and 44 degrees
   The first bias loop had 0.6 pF at iref and left 21 degrees of phase margin
   with boost low and 44 degrees with boost high (loop, tt). The twin
   resistors' own capacitance and the reference's input capacitance made a
   pole near 100 MHz inside the loop. A 75 fF bypass from bline to the
   reference base removed it, and the iref capacitor shrank to 0.3 pF. The
   margins became 87 and 85 degrees.

1.2 Copy transistor of the cascode-base generator saturated
   casc sat at 1.86 V instead of about 2.04 V, because an 8 um by 1 um
   sg13_hv PMOS needed 1.63 V of source-gate voltage at 150 uA. The mirror
   devices are now 120 um by 1 um (0.92 V).

1.3 Copy transistor at 2.13 V collector-emitter during wake
   With no current, the mirror gate floated toward vdda. A diode level shift
   (XQd3) and a 100 kohm bleed hold the copy at 1.26 V or less.

1.4 Stage cascodes at 2.15 V during wake with a 1 kohm precharge divider
   casc lagged the supply ramp. The precharge divider is now about 300 ohm
   with Nx = 10 diodes.

1.5 casc dropped 155 mV when boost ended
   The upper precharge switch, with its source at vdda, turned off before the
   lower one. Both legs are now PMOS with their sources near casc.

1.6 Stage current dipped 4.7 % after boost
   Switching twin_f back in let the reference's base path settle slowly
   through 80 kohm and its bypass. The bypass was cut to 75 fF, and the dip is
   now 3.5 %.

1.7 Loop bench opened the wrong loop
   Once the bypass existed, holding the twin node at AC ground no longer
   opened every path around the loop, and the bench reported a 22 MHz
   crossover. The bench now holds bline.

1.8 Helper stalled the transient while vdda ramped
   The wake and stress benches stopped with "Timestep too small" in the
   helper, about 10 ns after en rose, at one corner or another (wake at tt
   and slow_cold, stress at slow and -40 C). With iref already on and vdda
   still below two V_BE, the helper saturates deeply and its collector
   floats between junctions that carry no current. These were tried, each on
   the failing runs, and each moved the stall to another corner: a 20 fF wire
   load on the collector, a 100 kohm resistor across the collector diode
   (which also failed the operating point at slow_cold and let the helper
   reach 1.66 V in power-down), a 280 kohm pull-down, self-heating off in the
   helper alone, a 150 ohm emitter resistor, reltol of 1e-3, and a hold that
   clamped iref until vdda passed about 1.3 V (which left vdda up without
   stage current for a few ns and put 1.54 V on Q1 and 1.60 V on the casc
   copy at fast). What passes at every corner is the pull-down together with
   a reverse diode from the helper's collector to vdda, which gives the
   saturated helper's collector current a path, and self-heating off in the
   helper. The loop sets bline, so the helper's temperature does not enter
   the mirror.

1.9 Loop bench lost its operating point at slow_cold
   The first loop bench held four copies of the amplifier in one circuit
   (boost low and high, each closed and held), and its operating point failed
   at slow_cold after small changes elsewhere. The bench now runs the four
   cases one after another, each with one amplifier.

1.10 Helper stalled the wake transient again on the drawn core
   With the extracted core and the 175 pH output emitter coil, the whole
   ``signoff run`` stopped the wake bench at tt with "Timestep too small" in
   the helper at 12.5 ns, the first clk falling edge after en. A shunt of
   1 Tohm from every node to ground (``rshunt=1e12`` in the configuration's
   [spice] options) let tt through, but the next CI run stopped at
   slow_cold, at 12.5 ns and at 10 ns in the two en phases. These were run on
   a 30 ns cut of the wake bench at tt, slow, slow_cold and fast: self-heating
   on in the helper, ``gmin=1e-11`` in place of rshunt and ``rshunt=1e11``
   each failed at slow_cold, and trapezoidal integration passed slow_cold but
   failed slow at 20 ns. At 12.45 ns at slow_cold vdda was 0.34 V, iref
   0.98 V, the helper's collector 0.04 V and bline 0.03 V: the helper
   conducted from base to bline with both junctions forward, and only the
   280 kohm pull-down held its collector. A 0.5 pF capacitor on the collector
   and a 40 kohm pull-down each passed all four corners. The 40 kohm
   pull-down, which costs 42 uA from vdda in operation, also passed the five
   crossings with rshunt and failed slow_cold without it. The pull-down is
   now 40 kohm and rshunt stays.

1.11 Wake-up gain 1.9 dB above its settled value during boost
   The wake bench at tt put the 18 GHz gain 1.9 dB above its settled value
   from 25 to 35 ns after en, and wake_ns was 36.5 ns (54cc04e). The boosted
   operating point was not the cause: filt1 and filt2 lay within 0.4 mV of
   their settled levels at the end of boost. The output stage reached 18 mA,
   because the 9 ns vdda ramp coupled through the interstage and feedback
   capacitors into its base while the bias line overshot by 94 mV, and iref
   had climbed to 1.84 V before the reference turned on. On a 120 ns cut of
   the wake bench at tt, a 0.8 mA bleed on bline during boost gave 1.70 dB,
   a 0.6 pF iref capacitor 1.45 dB, a 0.97 kohm ramp resistor 1.49 dB, both
   of the last two 0.38 dB (but 37.1 ns at slow_cold), and 0.44 pF with a
   1.35 kohm ramp resistor 1.22 dB. The ramp resistor is now 0.97 kohm
   (vdda in 5 ns) and the iref capacitor 0.44 pF.

1.12 Cascode-base copy at 1.52 V with the faster ramp
   With the 5 ns vdda ramp, the stress bench at fast and -40 C put XQcm at
   1.52 V, 8 ns after en, while the copy was still off: its collector
   followed the mirror gate, which the PMOS gate capacitance carried up with
   vdda. The copy's bleed is now 25.6 kohm, and XQcm reaches 1.30 V. The
   bleed was written as 50 kohm in bias.sp and here until the differential
   version's copy was sized (10.1); the length of 18.88 um with four bends
   gives 25.6 kohm, which every run since has simulated.

1.13 A switched vdd feed of the helper slowed the wake-up
   To remove the helper's saturation while vdda ramps, its collector diode
   was fed from vdd through a PMOS switched by en, so the helper had its
   supply before iref climbed. The wake-up at slow_cold rose from 35.7 to
   55.6 ns and at fast from 28.9 to 33.7 ns (wake_phase, en at 5.2 ns,
   extracted core, fa89634 and the same with the feed), and the stress
   bench stalled at slow and -40 C in the helper during the 1 us supply ramp,
   where the helper saturates whatever feeds it. The feed from vdda, its
   reverse diode and the pull-down stay. With the 5 ns ramp the helper's
   saturation while vdda ramps lasts 2.1 ns at tt instead of 10.2 ns, and
   the wake bench ran at every phase of ``make wake-phases`` at slow_cold
   and fast (doc/records/wake_phases.csv).

1.14 The supply resistors slowed the input stage's wake-up
   With 63 ohm stage supply resistors (9.1) the wake-up at slow_cold rose
   from 27.9 to 35.7 ns. The input stage's current rose over about 30 ns
   after filt1 had settled: as it rises, c1 falls through Rs1, and Cf1 feeds
   that back to b1, whose only DC path is R_B1, so the base charges like a
   Miller capacitance of gm1 Rs1 Cf1. On copies of the extracted netlist
   (wake_phase at slow_cold, supply_step at fast) Rs1 of 10, 25, 41 and
   63 ohm gave 28.6, 30.6, 32.7 and 35.7 ns against 1.72, 1.25, 1.01 and
   0.81 dB, and Cf1 of 0.5 and 0.3 pF with Rs1 at 63 ohm gave 33.2 and
   30.1 ns against 0.74 and 0.68 dB. Cf1 is now 0.35 pF and Rs1 46 ohm,
   drawn: 29.7 ns at slow_cold and 0.88 dB at fast. A 0.25 pF Cf1 with a
   54 ohm Rs1 gave 28.8 ns and 0.71 dB, but put the model's two-tone IIP3
   0.50 dB above the transistors' at slow_cold.

2 Overstress
============

2.1 Cascode at 2.11 V on power-down
   The stress bench showed Q2 at 2.11 V just after en fell (stress, tt,
   27 C). The power-down clamp on casc pulled the cascode bases to vss within
   a few ns while vdda, and so the collectors, took about 20 ns to discharge.
   The casc clamp was removed, because casc falls with vdda through its
   divider. The cascode-base decoupling in the core is split, 1.6 pF to the
   stage supply and 0.4 pF to vss, so casc follows vdda through fast edges.

2.2 Helper at 1.68 V on power-down
   The helper reached 1.68 V (stress, fast, 85 C), because the bline clamp
   pulled its emitter down while its collector still sat near vdda. The bline
   clamp was removed. bline now decays through its 8 kohm bleed, after vdda
   has collapsed.

2.3 Cascodes at 1.51 V during a slow supply ramp with en high
   At fast and -40 C, Q4 reached 1.51 V with vdda near 1.75 V. Below about
   2 V the PMOS mirror of the cascode-base generator has no headroom, the
   replica current is missing, and the 20 kohm to 6 kohm divider left casc at
   a quarter of vdda. The divider is now 1.85 kohm over 1.51 kohm, so casc
   stays near vdda/2 without the replica current. The highest static value
   over a vdd sweep from 1 to 2.7 V fell from 1.59 V to 1.37 V.

2.4 Q1 at 1.58 V while its base charged
   With the smaller Cf1 and the faster vdda ramp, the stress bench at fast
   and -40 C put Q1 at 1.58 V, 10 ns after en: the precharge had taken casc
   to 2.15 V while b1 was still at 0.3 to 0.7 V, so Q2 ran at almost no
   current and m1 sat a small V_BE under casc. In settled operation Q1 was at
   1.30 V and Q2 at 1.13 V, because the stage supply resistors take 0.14 to
   0.28 V off the collectors. casc was lowered in the generator (XRh2) and,
   by the same amount, in the booster's precharge (XRpd): 0.1 V gave 1.51 V,
   0.15 V gave 1.48 V, and 0.2 V gives 1.44 V, with Q2 at 1.43 V.

3 Control path and timer
========================

3.1 Clock gate made an extra edge
   The first gate, clk and en, made an extra rising edge when en rose while
   clk was high, and boost was 45 to 50 ns. The gate now holds the clock high
   while boost is low (clk or not boost), and the timer testbench catches the
   AND form.

3.2 Timer outputs unknown at the first enable
   With en starting at 0 the flops never saw a clear edge. The testbench now
   starts en unknown and drives it low, as at power-up.

3.3 Slow complementary output of the level shifter
   Latch loads of 1 um by 1.5 um gave 2.4 ns on out_b. They are now 0.8 um
   long, for 1.4 to 1.6 ns.

4 Benches
=========

4.1 Reference current held iref above a collapsed vdd
   In the first stress bench the receiver's reference was an ideal current
   source, which went on pushing 150 uA into iref with vdd at 0 V, and en
   stayed at 1.2 V while vddl was 0 V. The run stopped with "Timestep too
   small" in the helper. The reference now has a compliance that follows
   vdd, and clk and en swing to the bench's vddl.

4.2 Timestep too small in a 0.6 us supply ramp at -40 C
   With gear integration the helper stalled at slow and -40 C halfway up a
   0.6 us ramp of vdd from 0 V. The ramps are now 1 us, as in the startup
   bench, and the run completes at every corner.

4.3 ngspice's interp option corrupts transient vectors
   With ``option interp`` and the d_cosim timer in the deck, the saved
   vectors held values of several kV (stress, tt). The stress bench does not
   use the option. The wake and tone benches use it for their uniform grid;
   the wake bench's settled gain at 18 GHz lies within 0.05 dB of S21 (design
   review, section 2), and the tone bench's fit reads a known cubic run
   through ngspice to within its test's tolerance.

4.4 Wake gain read 0.11 dB low
   Linear interpolation of the output onto the uniform grid of the envelope
   lowered the gain. The source EMF is now taken on the same grid and the
   gain is their ratio.

4.5 Icarus 13 reports a known concatenation as unknown
   ``$isunknown`` on a concatenation returned 1 for known values, so every
   sample counted as unknown. The testbench checks each bit.

4.6 A node name shadowed a parameter in the control section
   ``$&vddl`` in the loop bench's control section gave the AC vector of the
   node vddl, not the corner's parameter, so the boosted case ran with boost
   low and printed the same margin twice. The parameter is passed under
   another name (``.csparam boost_high``).

4.7 A cube of a negative voltage came out positive
   The first case for the fit's own test wrote the cubic term with ``^`` (and
   then ``pow()``), which in ngspice take the magnitude of a negative base, so
   the term was even and the fitted a3 was near zero. The case writes the cube
   as a product.

4.8 A rounded time step clipped the last point of the grid
   With the tone bench's step written as 1.389p, the uniform grid of 40 points
   a cycle ran short of 2 ns by one point and the DFT window lost a sample.
   The step carries twelve digits.

4.9 The known cubic was fitted with the default reltol
   At ngspice's default reltol of 1e-3 the fundamental of the test case was
   off by about 1e-4, against a cubic term of 1e-3 to 1e-2 of it, and the
   fitted IIP3 missed by several tenths of a dB. The case runs with the
   project's own options, reltol of 1e-4 and gear integration.

4.10 The datasheet step stopped on the wake bench's new lines
   The wake bench's phase lines gained an overshoot field, and
   measure/plots.py, which read them for the wake plot, found none, so the
   last step of .ci/run on a fresh clone of 75679ca stopped after both
   sign-off runs had passed. The reader now takes the field as optional
   (tests/test_plots.py reads the new form).

4.11 A fault patch no longer applied
   The twin_left_out patch carried the old line of the reference's emitter
   resistor as context, and after that resistor followed the 80 pH input
   emitter coil the patch failed to apply in the fault run of .ci/run on a
   fresh clone of 32e4a85. The patch was made again from the present bias
   netlist, and its patched copy gives 3.32 mA at slow and 85 C.

4.12 The differential wake bench printed an overshoot of -0
   The first wake bench of the differential version took the overshoot as
   the largest gain above the .ac gain after the envelope first came within
   1 dB, and where the envelope rose from below it printed -0.0 dB, which
   signoff counted as met without a measured overshoot. The bench now holds
   the gain at the reference until the envelope first comes within 1 dB, so
   it prints +0, and prints nothing, which fails the row, when the envelope
   never comes within 1 dB.

4.13 A two-point .ac gave one point
   ``ac lin 2 12e9 24e9`` in the differential sp bench returned a single
   point, so the tail impedance at 24 GHz could not be indexed and the run
   printed no figure. The bench now sweeps 13 points at 1 GHz steps and
   reads the first and the last.

4.14 A string loop in the differential loop bench stopped
   ``foreach level low high`` with a string comparison stopped the first
   loop bench of the differential version with "vector low is not
   available". It loops over 0 and 1, as loop.sp does.

5 Power-down
============

5.1 The timer's clock gate drew 1 uA in power-down
   With the timer's synthesised cells on vddl and the clock running, the pd
   bench read 1.01 uA at tt and 1.43 uA at fast, against 0.035 and 0.073 uA
   with boost held by a source. Yosys mapped the gate, clk or not boost, to
   sg13g2_nand2b_1 with clk on its inverted input, and that cell's input
   inverter toggled with the clock. The gate is now placed by hand in the RTL
   under SYNTHESIS, as an or2 with clk on its B input and an inverter on
   boost.

6 Layout of the core
====================

Runs are ``make layout drc lvs pex`` and ``signoff run signoff/core.toml``,
and the rows of ``signoff run signoff/bigbandlna.toml`` on the extracted
core.

6.1 The first peak fell to 21.9 GHz on the first extraction
   The first drawing joined the collectors of each stage with full-width
   plates, whose capacitance added to c1 and c2 and lowered the input stage's
   peak to 21.9 GHz (stagger_peak1), near the 20 GHz lower limit. Two
   drawings were recorded: the collectors now run on 1.2 um Metal3 strips
   with taps at each device, and the coil ports on 5 um TopMetal2 strips.
   stagger_peak1 on the extracted core is 22.65 GHz at tt and 21.38 GHz at
   slow, inside 20 to 28 GHz.

6.2 LVS counted ten HBTs against four device groups
   The first LVS run reported ten HBTs in the layout against four device
   groups in the schematic, traced to Metal1 bridges between neighbouring
   npn13G2 PCells. The bridges were removed.

6.3 Rs1 and Rs2 were open
   The first LVS runs found the stage supply resistors open. Each end now has
   a via stack, to the TopMetal2 vdda bus and to the s1 or s2 plate.

6.4 RL2 was drawn 2.1 um long instead of 1.3 um
   LVS's size comparison reported it against circuit/core.sp, and the script
   now draws 1.3 um.

6.5 Rule errors in the first drawings
   The kit's KLayout deck reported pSD.b (between the cascode row and the row
   below it, which now overlap by 0.01 um), TM1.b (TopMetal1 near the MIM
   edges, so the 58 um capacitors stand 1.8 um apart), Slt.c.TM2 (wide
   TopMetal2 needs slits, so every TopMetal2 sheet is kept under 30 um wide),
   TM2.b and V1.c1. The layout has no DRC error in the kit's deck.

6.6 Current density of the supply paths
   The stage currents, 7.5 mA in all, did not fit the first thin supply runs.
   vdda is a TopMetal2 bus, and the collector strips are 1.2 um of Metal3.

7 Linearity
===========

7.1 The IIP3 margin shrank on the extracted core
   On the schematic the single-tone IIP3 was -9.75 dBm at tt and -10.92 dBm
   at slow_cold. On the extracted core with the 144 pH output emitter coil it
   fell to -10.52 dBm at tt and -11.87 dBm at slow_cold, 0.13 dB inside the
   -12 dBm row (tone at every corner). Output emitter coils of 160, 175 and
   200 pH and input collector coils of 320 and 340 pH were run; the smaller
   collector coils lowered the least S21 and raised S11. 175 pH gives
   -9.58 dBm at tt and -10.91 dBm at slow_cold, with the least S21 at
   14.06 dB (slow).


7.2 Two tones on the transistors read -12.17 dBm at slow_cold
   ``make two-tone`` at tt, fast and slow_cold put the two-tone IIP3 0.9 to
   1.3 dB below the single-tone fit, and at slow_cold under -12 dBm. A 200 pH
   output emitter coil gave -11.52 dBm there, but the least S21 at the
   slow_bcs_rc_hot crossing fell to 11.98 dB (sp), under the 12 dB gain row,
   so the coil stays at 175 pH and the figure stands in signoff/pending.

7.3 The extraction cost 1.5 dB of two-tone IIP3
   Two tones read -9.03 dBm at tt with the core's wiring capacitance left
   out of the extracted netlist and -10.51 dBm with it. Leaving out the
   wiring of one net at a time (sp and two tones at tt, slow, slow_cold and
   fast, extracted core at 54cc04e) found the interstage node: without the
   capacitance of b2 (23 fF to vss) the figure rose by 0.8 dB, without c1
   (15 fF) by 0.7 dB, and every other net moved it by 0.3 dB or less. That
   capacitance pulled the input stage's peak down towards 18 GHz and raised
   the mid-band gain ahead of the output stage by about 0.5 dB, and so the
   IM3 that the output stage makes. The input collector coil is now 360 pH
   instead of 395 pH, which puts the peak back above 22 GHz.

7.4 Smaller input collector coils alone made the low end worse
   A 340 or 365 pH input collector coil raised two tones by 1.4 and 0.7 dB
   at slow_cold, but the band's low end fell with the peak, flatness rose to
   2.3 dB and S11 to -7.1 dB at slow. The low end was limited by the input's
   series capacitance (the 1.2 pF DC block and the base), which the 250 pH
   input coil left capacitive at 12 GHz. A 420 pH input coil resonates it
   near the band's bottom, an 80 pH input emitter coil adds to the input's
   real part, and a 580 pH output collector coil and a 295 ohm RL2 lift the
   output stage's low end. The values were chosen by a
   coordinate search over the coils and the feedback and load resistors on
   the extracted netlist, scored on the smallest margin of S21 (13 dB),
   flatness, S11 (-8 dB), two-tone IIP3 (-11 dBm), the stagger peaks and
   the noise figure at the four corners and the five crossings. The cost is
   noise: 4.09 dB at slow against 3.59 dB, from the larger input coil's
   loss.

7.5 An rsil feedback resistor over-compensated the gain's temperature drift
   The gain falls by about 2.6 dB from slow_cold to slow, because the stage
   currents are flat in temperature. Feedback resistors of rsil (+3100 ppm/K)
   in place of rppd turned the drift over: S21 at 18 GHz became 17.0 dB at
   slow and 16.8 dB at slow_cold, S11 rose to -7.1 dB at slow and two tones
   fell to -11.2 dBm at slow. The feedback resistors stay rppd.

7.6 Longer stage supply resistors cost 0.45 dB of two-tone IIP3
   The 63 ohm stage supply resistors (9.1) lowered two tones at slow_cold
   from -10.24 to -10.69 dBm (gear integration, 7179e51 against b985806),
   because the envelope current at the tone spacing now sees about 28 ohm at
   s1 and s2 instead of about 8 ohm and moves the collectors, which reach the
   bases through Cf1, Cc and Cf2. A 41 ohm resistor cost 0.36 dB and left
   the supply step at 1.31 dB at fast.

8 Model, timer bench and flow
=============================

8.1 One exponential did not fit the stage currents
   The first model bench fitted both time constants by least squares of a
   first-order state to the product of the two stage currents, each over its
   settled value. At tt the residual was 0.69 rms and tau_settle came out as
   179 ns, because the stages start about 10 ns after en and the output
   stage overshoots to 4.3 times its settled current while boosted. The fit
   now takes tau_boost as the time from en until the product first reaches
   1 - 1/e, and tau_settle from the logarithm of the product's error after
   boost, down to 0.1 % (measure/model.py, tests/test_model.py).

8.2 The settle bench stopped at slow_cold with a 100 ps step
   The stage-current transient stopped with "timestep too small" at 12.5 ns
   in the helper XQh at slow_cold, as the wake bench once did (1.10). A
   20 ps step runs at every corner, in about 20 s.

8.3 Tone sources held the model's wake-up run for minutes
   The model's check deck first ran its wake-up transient with the two
   18 GHz tones still on, and did not end in ten minutes. With the tones set
   to zero (alterparam and reset) it ran in a second for a boost interval of
   52.5 ns, but for the 55.0 ns that the transistors gave at tt it took
   2.5 minutes, three quarters of the model bench, in the full run of this
   section. The wake-up run is now its own deck, benches/model_wake.sp,
   with the model alone: under 1.2 s for intervals from 50.2 to 55.2 ns.

8.4 The stock power grid did not fit the timer
   The platform's grid stopped with PDN-0185, because its TopMetal straps
   need a core at least 54 um wide and the timer's is 35 um. flow/pdn.tcl
   is the platform's grid without the straps (ring and Metal1 rails).

8.5 A dummy load on the gated clock hung the flow's final report
   The clock tree builder hung an inverter with an open output (clkload0) on
   the gated clock. It broke the minimum-capacitance limit, put the en path
   through the gate at -0.193 ns setup slack after the tree (repaired later),
   and stopped the final report's path image with GUI-0111, where the flow
   waited for 19 minutes. CTS_ARGS now carries -dont_use_dummy_load: slack is
   0.277 ns at slow and 0.138 ns at fast with no routing violation.

8.6 The model's two tones read 0.9 to 1.3 dB above the transistors'
   The memoryless cubic, fitted to the magnitude of one tone read from 1 to
   2 ns, gave -9.54 dBm at tt and -10.89 dBm at slow_cold against -10.51 and
   -12.17 dBm from two tones on the extracted core (54cc04e). The magnitude
   fit did not see the cubic's quadrature part, 0.56 of the in-phase part at
   tt and 0.69 at slow_cold, which alone accounts for 0.59 and 0.83 dB. The
   rectified base current also relaxes the compression through the base
   feed within 2.5 to 6 ns, so a single tone sees part of it by 1 to 2 ns
   while two tones 500 MHz apart see little. The model gained a quadrature
   cubic, fitted on the phase of the same three tones, and an envelope term
   fitted on a level step of one tone (benches/tone_step.sp).

8.7 ddt(vin^3) held the model's two-tone check for 90 s
   The quadrature term was first written as ddt of vin^3. The two-tone
   transient of the check deck then took 89 s at tt instead of 0.05 s, even
   with the term's coefficient at zero. Written as 3 vin^2 ddt(vin) it runs
   in 0.03 s.

8.8 The level step stopped the band records at 21 GHz
   The step deck's 1.389 ps grid gives 34.29 points a cycle at 21 GHz, and
   the cycle-by-cycle reading refused it. The model bench now writes a grid
   of 40 points a cycle at the fit frequency.

8.9 Gear integration made IM3 of its own
   On the re-balanced core the model's two tones read 0.71 dB (slow) and
   0.58 dB (fast) under the transistors' (model bench at b7cd71b). Gear
   integration damps the carrier by an amount that follows the time step,
   the envelope moves the step, and at 40 points a cycle this added
   third-order products: the transistors' two-tone IIP3 at tt read -8.75 dBm
   with gear, -9.15 and -9.20 dBm with a quarter and an eighth of the step,
   and -9.21 dBm with the trapezoidal rule at the normal step. Gear also lost
   a third of the single tone's AM-PM. The single-tone, step and two-tone
   benches now use the trapezoidal rule, set after each ``reset``, because
   ``reset`` restores the header's options. The memory that remained was a
   fast compression from the stage supplies (about 0.3 ns) and a slow
   relaxation from the base bias (2.5 to 6 ns), which cancel in the step's
   magnitude, so the single magnitude-only envelope fit ran its time constant
   to the end of its grid. Two envelope terms with quadrature parts, fitted
   on the step's complex gain from 0.25 to 6 ns, brought the gap to 0.35 dB
   or less at every corner.

8.10 The settle fit refused a dip after boost
   With the 5 ns vdda ramp the product of the stage currents first moved
   away from 1 after boost (by 1.4 % at tt and 4.5 % at slow, 20 ns after
   boost) and crossed 1 on its way back, so the log-linear fit from the end of
   boost found no decay and the model bench stopped. tau_settle is now the
   time from the largest error after boost to its last crossing of 1/e of
   it (measure/model.py, tests/test_model.py).

9 Supply
========

9.1 Gain moved 2.84 dB on a 50 mV supply step
   A 50 mV step of vdd with 100 ps edges moved the gain of a -40 dBm 18 GHz
   tone by up to 2.84 dB (supply_step, fast, extracted core at 6eee20c) and
   by 2.15 to 2.43 dB at tt, slow and slow_cold. The stage supplies s1 and
   s2 follow vdda within about 0.5 ns, and the collector steps reach the RF
   bases through Cf1 (b1, 11 mV) and through Cc and Cf2 (b2, 17 mV), so the
   stage currents jumped by 43 and 72 %. casc, bline and the filter nodes
   moved the bases by less than 0.2 mV. Stage supply resistors of 25, 41 and
   63 ohm at tt (rsil 13.2, 22 and 35 um long, edited into the extracted
   netlist) gave 1.73, 1.31 and 0.95 dB at fast, because the stage's own
   current change then pulls its collector back. The drawn core first had
   63 ohm in both (0.68 to 0.84 dB), and now has 46 ohm in Rs1 and 63 ohm in
   Rs2 with a 0.35 pF Cf1 (1.14), at a cost of 0.14 and 0.28 V of collector
   headroom and about 0.4 dB of two-tone IIP3 (7.6).

10 Differential version
=======================

Runs in this section are ``signoff sim signoff/bigbandlna_diff.toml BENCH``
on the schematic at the corner named.

10.1 The pair ran 17 % above 4.5 mA
   The pair's reference copies the current of the cascode-base generator's
   diode XMp1 through XMp3. With XMp3 the size of XMp1 each balun side ran at
   5.28 mA at tt (sp, op), because XMp1 carries the copy XQcm's 150 uA and
   also the copy's 25.6 kohm bleed, 176.7 uA in all. XMp3 now has ten of the
   twelve fingers, and the sides run at 4.42 mA at tt and 4.28 to 4.57 mA
   over the corners at -40 and 85 C (startup).

10.2 Amplitude imbalance of 2 dB with the tail tuned near 20 GHz
   With L_T of 1.3 nH tuned near 20 GHz by a 30 fF capacitor, and both sides
   loaded alike, S21 stood 1.26 dB above S31 at 12 GHz and 2.05 dB at
   24 GHz (sp, tt). The emitter currents of the two sides differed by only
   +0.78 to -0.62 dB, as the tail's impedance sets, but the current into
   Q3p's cascode was 1.9 to 2.4 dB above Q3n's: the driven base feeds its
   own collector through Q3p's base-collector capacitance, which the
   grounded base of Q3n does not, and that current rises with frequency.
   An RC from the n bases to ground (60 to 200 ohm) made the gain worse by
   1.2 to 2 dB. With equal loads on both sides, a capacitor of 15 to 30 fF
   from either collector to the other side's cascode emitter left the
   imbalance at 0.8 to 2.5 dB (sp, tt). The tail capacitor is now 85 fF, which moves the tail's
   resonance to about 13.5 GHz. Above it the tail is capacitive and the
   n side's share of the signal current rises towards 24 GHz. The n side is
   also loaded
   less (Rf2n 900 ohm, RL2n 480 ohm) with a larger coil (L_C2n 1.1 nH
   against 1 nH). On the present circuit the amplitude imbalance is 0.35 dB
   at tt and 0.49 dB at worst (slow), in the sign-off run of .ci/run on a
   fresh clone of 9988aac. The tail's impedance is 422 and 92 ohm at 12 and 24 GHz
   at tt, under the 160 ohm first budgeted at 24 GHz.

10.3 Differential gain of 12.0 dB at 12 GHz
   With the single-ended stage's L_C2 of 580 pH, RL2 of 295 ohm and Rf2 of
   400 ohm the lowest S_ds21 was 12.04 dB at 12 GHz at tt (sp), so slow
   would have missed the 12 dB row. The balun's collector coils are now
   1 nH and 1.1 nH, RL2p 380 ohm and Rf2p 550 ohm, for 13.70 dB at tt and
   12.52 dB at slow (sp at that step; 13.69 and 12.50 dB on the present
   circuit in the CI run at 9988aac). A tenth more pair current (XMp3 of eleven fingers)
   added 0.17 dB at slow and was not kept.

10.4 S11 of -6.8 dB at fast
   The pair loads the input stage less than the single-ended output stage,
   so with L_B of 420 pH S11 reached -6.79 dB at 24 GHz at fast (sp). L_B of
   the differential top is now 360 pH, for -7.93 dB at fast (-7.92 dB in
   the CI run at 9988aac). A smaller L_C1
   of 300 pH also helped S11 but cost 1.4 dB of gain at slow.

10.5 The pair's helper at 1.65 V while its reference was still off
   The pair's reference current comes from the generator, which needs the
   bias line first, so it arrived about 15 ns after en, when vdda was up.
   Until then the pair's helper held vdda less one V_BE on its collector
   with its emitter near vss: 1.65 V at tt and 85 C, and Q3n reached
   1.50 V because the pair carried no current while casc was precharged
   (wake, tt). The n bases also settled slowly, behind 1.333 kohm on a 5 pF
   capacitor. The pair's dominant-pole capacitor now returns to vdda, so the
   ramp carries irefp and the helper up with vdda, and the n bases' capacitor
   is 2 pF: the helper reaches 0.92 V and the n bases settle by 30 ns (the
   wake deck at tt and 85 C, cut to 80 ns without the tone, on the schematic
   with both changes). In the CI run at 9988aac the highest
   collector-emitter voltage through wake is 1.44 V (fast, Q1).


11 Every analog block drawn
===========================

Runs in this section are ``signoff run signoff/BLOCK.toml`` on the block's
extraction unless another run is named.

11.1 Filter capacitors over the largest MIM the kit allows
   C_F1 (81.5 um square) and C_F2 (100 um square) broke MIM.g, which allows
   at most 5625 um2 in one MIM. Each is now two halves of the same total area.
   The twin and bleed resistors' lengths were off the 5 nm grid in the PCell
   and are now 14.375 and 30.865 um (0.01 % or less).

11.2 Precharge alone 78 mV above the generator's casc
   With XRpu of 296 ohm the booster's precharge alone set casc 78.3 mV above
   the generator's settled level at tt (78.9 mV at slow, 84.3 mV at fast,
   booster bench), because the trim had been set with the generator also
   driving casc. XRpu is now 471 ohm: 1.5, 4.0 and 7.6 mV, and the
   precharge current falls from 1.43 to 1.1 mA.

11.3 Header drop of 60.7 mV at 14.5 mA
   The 80-finger header dropped 60.66 mV at slow with the differential
   version's 14.5 mA (power_switch bench, schematic). It has 86 fingers now:
   56.4 mV on the schematic and 58.9 mV extracted with the bars' resistance.

11.4 Level shifter 2.17 ns at slow
   The latch loads (1 um by 0.8 um) pulled set and set_b up slowly at 85 C,
   so the delay into the boost shifter's load was 2.17 ns at slow although
   1.65 ns at slow_cold. Loads of 0.55 um length give 1.75 and 1.38 ns; the
   latch still switches at 0.95 V vddl at slow_cold, not at 0.90 V.

11.5 Wake bench four times slower on the extractions
   Magic writes each MOS finger as its own device, so the header alone added
   86 PSP instances: a 300 ns wake run took 17.5 min at tt instead of about
   4.5. The fingers of each array are merged into one device before the
   amplifier simulates them (layout/merge_fingers.py): 41 s against 148 s
   for the first 40 ns, with wake-up and gain within 0.02 ns and 5 mdB.

11.6 A layout fault that make extract refused
   The planted twin fault was first built with make extract, whose
   signoff extract refuses a layout that does not match its schematic, so
   the build failed and caught nothing. It is built with make layout and
   caught by LVS.

11.7 Flatness of 1.58 dB at fast_wcs_rc_hot
   The lowest gain at the crossings sits at 12 GHz. L_C2 of 610 pH instead
   of 580 pH gives 1.42 dB there (sp in a scratch copy, extracted core, other
   blocks schematic); 630 pH gave 1.33 dB but left the output stage's peak
   at 10.1 GHz at fast against its 10 GHz bound.

11.8 Gain under 12 dB over the seeds at slow_bcs_rc_hot
   With ten seeds the lowest S21 there was 11.92 dB (11.94 dB with L_C2
   630 pH). Three recorded attempts, in the same scratch runs: L_C1 of 330
   and 310 pH lowered it to 11.68 and 11.18 dB; L_C1 of 360, 370 and 390 pH
   raised it to 11.99, 12.03 and 12.07 dB but put the flatness at slow at
   1.52, 1.67 and 1.98 dB against 1.5 dB. It stays open in signoff/pending.

11.9 The core's layout fault failed to build beside the other blocks
   In the CI run at 21e5f3a the planted missing_base_via fault of
   signoff/core.toml failed in its build with FileNotFoundError on
   /tmp/bondpad_code_pre.py. The kit's PCell library writes each
   preprocessed module to one fixed name in the temporary folder and deletes
   it after import, and make check builds the configurations side by side,
   so one layout script deleted the file that another was importing.
   layout/draw.py now sets a temporary folder of its own for each script
   before it imports the library; signoff/core.toml then passed with its
   fault caught by LVS.

11.10 Noise figure over 5 dB and gain under 12 dB at slow_bcs_rc_hot
   With the low-gain mode the crossing slow_bcs_rc_hot (ss MOS, wcs HBT,
   bcs resistors and capacitors, 2.375 V, 85 C) read 5.06 dB of noise figure
   and 11.93 dB of lowest S21 (signoff sim of sp and nf in
   signoff/extra/crossings.toml at 3702486, every drawn block extracted).
   The resistor corner sets both: R_f1 alone at its worst-case value gave
   12.30 dB and 4.93 dB. .noise by device at 24 GHz, where the noise
   figure peaks, put 35 % of the amplifier's noise in the cascode Q2, 24 % in
   Q1 and 12 % in R_f1, and with the steering devices left out the figure
   read 4.35 dB: through the junctions of six devices of Nx = 10, m1 shunts
   Q2's noise to ground at the top of the band. The attempts were run on
   copies of the run folders of that signoff sim, with the named devices
   edited in the extracted netlists.
   Attempt 1: R_f1 of rsil, whose +3100 ppm/K raises it when hot. At 490 ohm
   12.21 dB and 5.00 dB, with S11 at fast at -7.89 dB; at 540 ohm 12.40 dB
   and 4.93 dB, but the flatness at slow_cold, a listed miss, rose from 1.72
   to 1.84 dB and at slow from 1.49 to 1.79 dB. Left out.
   Attempt 2: R_f1 of rppd at 540 and 580 ohm gave 12.13 and 12.27 dB and
   4.99 and 4.94 dB, with the two-tone IIP3 at slow_cold at -11.18 and
   -11.41 dBm against -11 dBm. Rsil in R_L2, and in R_L2 and R_f2, gave
   12.14 and 12.33 dB but put the output stage's peak at fast at 9.77 and
   9.66 GHz, under its 10 GHz bound. A coordinate search over the five
   coils and the rppd feedback and load resistors, with the steering devices
   as they were, left the noise figure at 5.02 dB or more whenever the
   two-tone IIP3 at slow_cold held -11 dBm. Left out.
   Attempt 3: steering devices of Nx = 6 (36 emitters against Q2's 20) gave
   4.75 dB and 12.01 dB at the crossing; the gain switch's copy at
   127.465 um (1.06 times the generator's current) restored the step, and
   L_B 390 pH, L_E1 75 pH, L_E2 190 pH, L_C2 610 pH, R_L1 285 ohm and R_L2
   355 ohm, from a coordinate search scored on the smallest margin of S21,
   noise figure, two-tone IIP3, flatness, S11, K, stagger peaks, step and
   low-gain noise figure over the four corners and five crossings, gave
   12.35 dB and 4.74 dB. But the low-gain supply step, a listed miss, rose
   from 1.77 to 2.20 dB at fast (signoff sim of supply_step in low gain): at
   the same step it grows with the copy's current (1.72 dB with Nx = 10 and
   90 um, 1.94 dB with Nx = 8 and 105 um), and a 90 ohm resistor under the
   replica in place of the larger copy held it at 1.77 dB but let the step
   fall to 7.68 dB at slow, because its drop does not scale with kT/q.
   Left out as it stood.
   Fix: attempt 3 with 1 kohm in place of the 67 ohm steering base feed
   R_cbs. With the 2 pF at cbs it filters the copy's current step on
   casc_lo, and the copy at 130 um (1.08 times) makes up its drop. The
   low-gain supply step reads 1.66 dB at fast (signoff sim of supply_step at
   the four corners, as drawn here; R_cbs of 400 ohm and 2 kohm had given
   1.92 and 1.31 dB with the 127.465 um copy, 2 kohm taking the step at slow
   to 7.30 dB). At the crossing the noise figure is 4.74 dB and the lowest
   S21 12.35 dB, and the low-gain noise figure falls there from 10.31 to
   9.94 dB (signoff sim of sp, nf and sp_low at every corner and crossing,
   every drawn block extracted, as drawn here).

11.11 Operating point in power-down with KLU at the crossings
   With the circuit of 11.10 the first `make crossings` left the wake bench
   at slow_bcs_rc_hot, the power-down bench at both fast_wcs_rc crossings
   at 85 C and the stress bench at both slow_bcs_rc crossings at 85 C
   without a figure: KLU's operating point in power-down failed its gmin
   stepping, its source stepping and its transient start, while Sparse 1.3
   converged. The benches had converged there on the circuit before 11.10,
   so it is numerical, not the design's. Run as operating points alone on
   the 45 decks of those three benches at the four corners and five
   crossings, gmin stepped by 2 failed at 2 of 36 and by 3 at 1 of 45, and
   by 5 at none; by 4 it failed at 3 of 6 tried.
   Fix: the wake, power-down and stress benches and pd_diff step gmin by 5
   (.options gminfactor=5). The CI run with the mode-change bench stepping
   by 5 as well lost its operating point at slow; run alone, it converged
   at the four corners with the default 10 and with 3, 4, 6, 7 and 8, and
   failed at one corner each with 5, 12, 15 and 20, so that bench keeps the
   default.

12 Low-gain mode
================

Runs in this section are ``signoff sim`` of the named bench on the schematic
in scratch copies of the working tree, unless another run is named.

12.1 The replica's current would lift half and casc
   The plan returns the casc_lo copy's replica diode to half. Through the
   divider's 690 ohm its 150 uA would lift half, and casc with it, by about
   100 mV, against the 30 mV that casc may move through a mode change. The
   replica returns into half_buf, a follower of half inside gain_switch that
   draws no current from half.

12.2 A two-stage follower let casc_lo overshoot to 2.4 V
   With a Miller-compensated two-stage follower the sink's gate had to slew
   about 1.1 V when low gain began, and the replica's current lifted
   half_buf meanwhile: casc_lo rose to 2.37 V, the steering devices took the
   whole stage current with m1 at 1.59 V, and the gain took 103 ns to come
   within 1 dB of its low-gain value (mode_change at tt). The follower is one
   stage now, a PMOS pair into a 1:6 NMOS mirror whose output is the sink,
   and a capacitive divider on half in the ratio of its resistors keeps the
   pair's gate charge off half.

12.3 Low-gain S21 of 0.3 dB at slow
   With the copy at the generator's current the six steering devices took
   three parts to Q2's one: the step at 18 GHz was 10.7 to 11.6 dB, and the
   low-gain S21 fell to 0.33 dB at 12 GHz at slow (sp_low at the four
   corners), where the step is largest. The copy runs at three quarters of
   the generator's current, so casc_lo sits kT/q ln(4/3) under casc and the
   ratio, 2.25, holds over temperature: 2.76 dB at slow and a step of
   8.54 dB at fast with the first follower.

12.4 Low-gain IIP3 of -9.4 dBm
   Two tones in low gain gave -9.46, -9.36 and -9.49 dBm at -35, -30 and
   -40 dBm per tone at tt, within 0.2 dB of the high-gain figure, because
   the division between Q2 and the steering devices is linear and the input
   stage sets the IIP3 in both modes. The plan's -5 dBm assumed the output
   stage set it. Attempt 1: L_E1 of 120 pH instead of 80 pH raised it to
   -8.17 dBm at tt and -9.18 dBm at slow_cold (-30 dBm tones). The row
   stands open in signoff/pending; a 4 dB rise asks for a larger input-stage
   current or more degeneration with a new match, which costs the high-gain
   rows.

12.5 Low-gain noise figure of 10.10 dB at slow
   The low-gain noise figure peaks at 24 GHz, where the partition noise of
   Q2's share of the stage current carries about 40 % of the output noise
   (.noise by device at slow, low gain, on the schematic). Attempt 1: L_B
   of 390, 380, 370 and 360 pH instead of 420 pH move the match up and give
   9.98, 9.94, 9.90 and 9.87 dB at slow. Attempt 2: the copy XMc alone at
   87 um instead of 90 um moved the step by 1.4 to 1.7 dB through the follower's
   offset (7.09 dB at fast), because the follower's tail is sized against
   the copy. Attempt 3: XMc and the tail XMt scaled together (87 and
   28.13 um) gave 9.40 dB at slow on the schematic, 0.14 dB under the
   baseline, with a step of 8.49 dB at fast. L_B is now 380 pH: 9.94 dB at
   slow and 8.31 dB at tt, and the high-gain figure at slow falls from 4.96
   to 4.82 dB. The smaller L_B cost 0.14 dB of the high-gain two-tone IIP3
   at slow_cold (-11.09 dBm against -11 dBm), which L_E2 of 195 pH instead
   of 185 pH wins back (-10.85 dBm), and L_C2 of 630 pH instead of 610 pH
   lifts 12 GHz again. Runs were signoff sim of sp, sp_low, nf, two_tone,
   model and stagger with every drawn block extracted.

12.6 Low-gain IIP3 out of reach of the input stage
   By hand, Q1's pair at 3 mA (gm 0.108 S, C_pi 75 fF) with the emitter
   coil's real part of 116 ohm at 18 GHz puts the input intercept near
   -10.5 dBm; the bench gives -9.6 dBm at tt. Attempt 2: L_E1 of 120 and
   160 pH, with L_B from 420 down to 260 pH, gave -8.65 to -7.48 dBm at tt,
   at the cost of the high-gain noise figure at slow (up to 5.37 dB) or the
   gain at slow (11.65 to 11.83 dB). Attempt 3: Q1 of Nx = 11 and 12 per
   device gave -9.23 and -9.02 dBm at tt on the schematic (-9.43 dBm
   before), and Nx = 12 takes the input stage over the 3.6 mA start-up
   limit. Attempt 4: R_f1 of about 400 ohm gave -9.15 dBm, with S11 at fast
   at -6.83 dB. Degeneration trades IIP3 for gain dB for dB and the stage
   current helps by 0.7 dB for 20 %, so the margins of the high-gain rows
   allow about -8 dBm at best. -5 dBm needs a change that acts in low gain
   only, such as emitter degeneration switched in with the steering
   devices, and the row stays open in signoff/pending.

12.7 Flatness of 1.57 dB at slow_cold with the steering cascode
   The stretch row gain_flatness reads 1.57 dB at slow_cold since the
   steering devices were added. L_C2 of 630 pH alone brings it to 1.47 dB,
   but the L_B of 380 pH that the low-gain noise figure needs lowers
   12 GHz again, and with both the row reads 1.72 dB (L_C1 of 340 and
   360 pH, L_E2 of 200 pH: 1.56 to 1.78 dB). The binding noise-figure row
   comes first, so the stretch row stays open in signoff/pending.

12.8 Reverse base-emitter voltage in the bias block
   The stress bench put the helper's reverse diode XQd2r 0.86 to 0.99 V
   reverse in operation, the helper XQh 0.64 to 0.77 V when en fell during
   boost, and XQd3 0.37 to 0.66 V (stress at every corner at -40 and 85 C,
   schematic). XQd2r, a diode-connected npn from the helper's collector to
   vdda, stood one V_BE reverse by design; the iref clamp pulled the
   helper's base to vss within a few ns while the filters held bline up;
   and whenever vdda fell, the mirrors' gate capacitance carried pgate
   along after they had turned off, so pgate ended under cmc. Attempt 1
   made XQd2r a collector diode, with base and emitter on the helper's
   collector, clamped iref to bline, and clamped pgate to vss in
   power-down: XQd3 still reached 0.54 V at slow, -40 C in the supply ramp
   with en high, and the operating point failed at fast, 85 C. Attempt 2
   added 40 kohm from pgate to cmc: the row was met at 0.43 V, but the
   pgate clamp overdrove the mirrors while vdda fell and left casc_lo at
   +0.07 V for the next enable, so Q1 rose from 1.456 to 1.551 V at fast,
   85 C (extracted blocks). Attempt 3 leaves the pgate clamp out: the bias
   block's HBTs stay at 0.27 V reverse or less, the row reads 0.43 V at
   fast, -40 C (the booster's XQp1), and Q1 is as before (stress at every
   corner on the schematic, at fast extracted; signoff/bias.toml passes
   with the loop's phase margin at 90.7 degrees worst). bias_pair of the
   differential version takes the same collector diode and clamp.

12.9 Enable lifted the steering bases and Q1 reached 1.56 V
   While vdda ramped, s1 lifted cbs through the core's 1.6 pF, and the
   24 kohm hold could not take the charge away in time, so the steering
   devices pulled m1 up while Q1 was still off. Q1 reached 1.560 V at fast
   in the differential wake bench and 1.580 V at -40 C in the single-ended
   stress bench (schematic). An ideal 300 ohm hold gave 1.27 V, which
   confirmed the cause. A high-pass of vdda (1 pF and 40 kohm) now turns on
   a 20 um NMOS from casc_lo to half for about 20 ns after each fast ramp:
   Q1 peaks at 1.25 V in the differential wake bench at fast, Q2s stays
   0.13 V reverse, and the gain switch's own row holds (38.9 ns at slow).

12.10 Capacitance on half_buf for the low-gain supply step
   At fast half_buf first lags half by about 8 mV after the up step (gain
   +0.7 dB), then overshoots by up to 7 mV (-1.2 dB), from the copy's extra
   current while pgate lags vdda. Attempt 2 (after the divider on half,
   12.2): 1.5 pF from vdda to half_buf and 2.5 pF to vss gave 0.58 dB at
   fast for the up step, but casc_lo took 54.7 ns to settle at slow when low
   gain began. Attempt 3: 1.5 pF from half to half_buf gave 0.56 dB, with
   39.1 ns of settling and casc moving 17 mV in the mode change. Attempt 4:
   3 pF from half to half_buf met the row on the schematic (0.64 dB at tt,
   0.73 dB at fast) and failed the gain switch's own row (50.1 ns at slow,
   39.5 ns at tt). Any capacitance on half_buf slows the follower when low
   gain begins, so none was kept, and the row stays open in
   signoff/pending.
