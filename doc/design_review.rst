===========================
bigbandlna design review
===========================

1 Findings on the plan
======================

The plan of the amplifier was reviewed before design work, by hand calculation
against the kit's device models, and again later by reading the plan and the
specification. Each finding is listed below with its failing case, its
severity, the fix that the design carries, and the bench run that covers it.
A run is named as ``signoff sim signoff/bigbandlna.toml BENCH`` at the corner
given, or as part of the whole ``signoff run`` in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - With no decoupling of its own, each collector coil returned through the
       bench's 1 nH supply inductance, the 24 GHz peak fell to about 11 GHz
       and the shared supply closed a loop around the output stage.
     - serious
     - Each stage has its own 10 pF cap_cmim capacitor at its supply node
       (s1, s2), fed from vdda through a 10 ohm rsil resistor that also damps
       the 1.6 GHz resonance with 1 nH. Each collector coil returns to its
       own node.
     - stagger (rows stagger_peak1, stagger_peak2) and sp (gain, stability_k,
       stability_b) at every corner with the 1 nH bench supply; sp at tt with
       ``--at lsup=0`` against the default 1 nH for the S21 shift.
   * - R2
     - The helper and the reference saw more than 1.5 V collector-emitter in
       settled operation.
     - serious
     - The helper's collector is fed through a diode-connected npn13G2 and the
       reference sits under one, so each sees about one V_BE.
     - stress (row vce_max) at every corner at -40 and 85 C, which prints the
       device that sets the maximum.
   * - R3
     - In power-down the stack midpoints drifted up on leakage and the clamped
       helpers held the full supply.
     - serious
     - An sg13_hv PMOS header feeds vdda, which is clamped to vss in
       power-down. casc is vdda/2 plus a replica V_BE fed from the bias line.
     - stress (row vce_max) from the power-down operating point through
       enable, boost, en dropped during boost and supply ramps.
   * - R4
     - The RC filter inside the beta-helper loop left 7 degrees of phase
       margin at tt and none at fast, and shorting its resistor did not
       speed the wake.
     - serious
     - The filters sit outside the loop (bias line, R_F, filter capacitor,
       base feed resistor, RF base). The booster shorts R_F and its twin.
     - loop (rows loop_phase_margin and loop_phase_margin_boost, at least
       60 degrees) and wake (row wake_up) at every corner.
   * - R5
     - Base current in the base feed resistor and the emitter coils' DC
       resistance were not matched in the reference, so the stage currents
       fell below the row minimums at slow.
     - serious
     - Twin resistors of the ratio times R_F and R_B sit in the reference's
       base path, and the ratio times the coil's DC resistance in its emitter.
     - startup (rows startup_stage1, startup_stage2) at every corner at -40
       and 85 C.
   * - R6
     - A pre-mirror cannot feed two beta-helper references with npn devices.
     - serious
     - No pre-mirror. One Nx = 1 reference at 150 uA feeds RF devices of two
       and three Nx = 10, at the same current density.
     - startup at slow_cold and fast, and with vdd at 2.375 and 2.625 V.
   * - R7
     - A clamped reference that stays on would set the power-down current at
       about 100 uA, or hide it.
     - serious
     - The reference is the receiver's generator, which follows en with 2 ns
       edges, hangs from vdd and counts in the supply figures.
     - pd (row power_down_current) at 85 C at every corner.
   * - M1
     - IIP3 is lowest at fast, where the gain is highest.
     - minor
     - Fast was taken as the IIP3 corner, and the model's fit levels stay
       10 dB below input P1dB. The single-tone bench later found slow_cold
       lowest (finding L1), so every corner is fitted.
     - tone (row tone_iip3) at every corner; model (row iip3), not built
       yet.
   * - M2
     - Eight cycles at 200 MHz are 40 ns, not 50 ns.
     - minor
     - Boost lasts 50 to 55 ns including the synchronizer.
     - timer bench, wake.
   * - M3
     - A transient's final value can hide a slow tail.
     - minor
     - The wake bench prints how far the mean gain from 200 to 250 ns lies
       from the settled gain (250 to 300 ns), and its settled gain was compared with S21 at
       18 GHz (section 2).
     - wake (project row wake_settled, at most 0.1 dB).
   * - M4
     - One en phase against clk hides 5 ns of synchronizer spread.
     - minor
     - The wake bench runs en just after and just before a clk edge and
       reports the larger wake-up time.
     - wake (row wake_up).
   * - M5
     - An npn follower cannot precharge casc at slow_cold.
     - minor
     - The precharge uses sg13_hv MOS switches.
     - wake and stress at slow_cold.
   * - M6
     - A synchronous clear misses short en-low pulses.
     - minor
     - The timer clears asynchronously on en low.
     - timer bench (en drop during boost, short en-low pulse, stopped clock).
   * - M7
     - A dac bridge can start mid-level at the operating point.
     - minor
     - Bridge outputs start low.
     - wake.
   * - M8
     - The noise bench lacked the 50 fF load.
     - minor
     - The noise bench loads rfout with 50 ohm and 50 fF.
     - nf (row noise_figure).
   * - M9
     - A model gain taken from the same S21 makes the agreement zero.
     - minor
     - The model's gain comes from the single-tone run and is compared with
       the .sp S21.
     - model (row model_agreement), not built yet.
   * - M10
     - An sg13_hv NMOS across R_F has about 0.7 V of gate drive at slow_cold.
     - minor
     - The filter switches are transmission gates or PMOS.
     - wake at slow_cold.
   * - M11
     - The series match alone gives about -5.7 dB at the band edges.
     - minor
     - Rf1 carries part of the match.
     - sp (row input_match).
   * - C1
     - A free-running 200 MHz clock in the held-reset timer draws tens of uA
       from vddl, against 2 uA, and the pd bench cannot see it.
     - serious
     - The timer gates its clock with en ahead of every flop, and stops it
       after the boost interval.
     - timer bench, which checks that the gated clock stays still in
       power-down and after the boost interval, and pd (row
       power_down_current), which holds the timer as its synthesised
       standard cells on vddl with the 200 MHz clock running.
   * - C2
     - During boost the filter capacitors sit inside the bias loop, whose
       stability was checked only with boost low.
     - serious
     - The shorting switches keep resistance that isolates the filter
       capacitors, and the loop bench runs with boost high too.
     - loop (row loop_phase_margin_boost).
   * - C3
     - Wake-up was measured only at the en phase that gives the longest
       boost.
     - serious
     - The wake bench runs en just before and just after a clk edge and
       prints the larger wake_ns.
     - wake (row wake_up).

2 Recorded runs
===============

Two findings ask for runs outside the rows. They were run on the schematic
with the commands below, and their figures are kept here.

The first table gives S21 with and without the bench's 1 nH supply
inductance (finding R1), from
``signoff sim signoff/bigbandlna.toml sp --corner tt,slow,fast --samples 0 --at lsup=0,1n``.
The lowest S21 and the flatness across the band move by 0.012 dB at most,
well inside 0.2 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - s21_min_db, 0 nH
     - s21_min_db, 1 nH
     - flatness_db, 0 nH
     - flatness_db, 1 nH
   * - tt
     - 16.109
     - 16.103
     - 1.354
     - 1.360
   * - slow
     - 14.854
     - 14.850
     - 1.514
     - 1.518
   * - fast
     - 17.528
     - 17.516
     - 0.867
     - 0.876

The second table gives the stage currents after a supply ramp with vdd at both
ends of its range (findings R5 and R6), from
``signoff sim signoff/bigbandlna.toml startup --corner tt,slow_cold,fast --at vdd=2.375,2.625``.
Each row of startup also runs at -40 and 85 C. Every value lies inside the
rows' 20 % window, and the output stage runs up to 8 % below 4.5 mA, because
one reference emitter resistor cannot copy both emitter coils.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - istage1_ma at 2.375 V
     - istage1_ma at 2.625 V
     - istage2_ma at 2.375 V
     - istage2_ma at 2.625 V
   * - tt, -40 C
     - 3.069
     - 3.124
     - 4.187
     - 4.254
   * - tt, 85 C
     - 3.094
     - 3.157
     - 4.392
     - 4.475
   * - slow_cold, -40 C
     - 3.056
     - 3.098
     - 4.252
     - 4.306
   * - slow_cold, 85 C
     - 3.070
     - 3.111
     - 4.430
     - 4.486
   * - fast, -40 C
     - 3.077
     - 3.142
     - 4.127
     - 4.202
   * - fast, 85 C
     - 3.114
     - 3.197
     - 4.354
     - 4.458

The wake bench's settled transient gain at 18 GHz was compared with S21 at
18 GHz, read from the Touchstone file of the sp bench of the same
``signoff run``: 17.405 against 17.451 dB at tt, 16.321 against 16.368 dB at
slow and 18.349 against 18.393 dB at fast. The wake bench's own drift_db row
holds the slow-tail check of finding M3.

3 Findings on the landed circuit and the drawn core
===================================================

The landed circuit was reviewed again before the core was drawn, and the
drawn core was judged by the rows on its extracted netlist. Each finding is
listed below in the form of section 1. ``make signoff`` at the commit that
made the helper's pull-down 40 kohm is called the full run here: its
``signoff run signoff/bigbandlna.toml`` gave SIGNOFF OPEN, with only unbuilt
parts open, and ``signoff run signoff/core.toml`` gave SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - S1
     - The helper runs with the model's self-heating switched off (selft=0
       on XQh), a model switch rather than a design choice, so its cost was
       not known.
     - minor
     - None needed. With self-heating on in the helper the stage currents
       move by less than 0.01 % and bline by less than 0.1 mV at tt, slow,
       slow_cold and fast (table below).
     - ``make selfheat``
   * - S2
     - .ci/run stopped when Verilator, Icarus Verilog or Yosys was missing,
       where it should install what the build uses.
     - serious
     - .ci/run installs each missing tool from Debian's packages (make,
       python3, g++, verilator, iverilog, yosys, ngspice), checks the
       versions the build needs (Verilator 5.0, Icarus 12.0, Yosys 0.40,
       ngspice 43), installs KLayout's Python module from PyPI where
       PYTHON_EXE has none, and stops with a message naming the part that
       no package serves (signoff, the kit).
     - .ci/run on a fresh clone with an empty HOME. The install path was
       run once with verilator left off PATH: apt-get ran and the run
       stopped with "verilator: no version could be read", because Debian's
       verilator lands in /usr/bin, which that PATH left out.
   * - X1
     - The specification's ranges allow corners that CI's four do not
       cover: fast and hot on the low supply, and passives against
       transistors at both temperatures.
     - serious
     - Run at five crossings (section 3.4). Every binding row is met at each
       of them, and no block stopped working. The stretch row gain_flatness
       is missed at all five (1.66 to 2.25 dB), as at the four corners
       (finding D4). The thinnest margin is the least S21 at
       slow_bcs_rc_hot, 12.70 dB against 12 dB.
     - ``make crossings``
   * - X2
     - At slow_bcs_rc_cold and slow_bcs_rc_hot the output cascode Q4 reaches
       1.44 V collector-emitter at -40 C during the stress bench's supply
       ramp, the least margin to the 1.5 V row of any case.
     - minor
     - None: the row is met with 60 mV to spare, and CI's corners reach
       1.39 V.
     - stress at the crossings (``make crossings``) and at every corner.
   * - X3
     - With ff MOS and wcs passives (fast_wcs_rc_cold and fast_wcs_rc_hot)
       the wake time grows to 51.7 and 55.9 ns, against 36.5 ns at most at
       CI's corners.
     - minor
     - None: the row allows 100 ns.
     - wake at the crossings (``make crossings``).
   * - L1
     - Finding M1 named fast as the IIP3 corner. The single-tone bench on
       the schematic put slow_cold lowest (-10.92 dBm against -9.58 dBm at
       fast).
     - minor
     - tone_iip3 runs at every corner and the model is to be fitted at
       each corner, so no corner is singled out.
     - tone (row tone_iip3) at every corner.
   * - L2
     - The single-tone fit reads higher than two tones on the transistors:
       by 0.93 dB at tt, 1.25 dB at fast and 1.27 dB at slow_cold, where the
       two-tone IIP3 is -12.17 dBm, under the specification's -12 dBm. The
       lower and upper IM3 products differ by 0.41 dB at tt and 0.79 dB at
       slow_cold, so part of the
       difference is memory in the bias at the 500 MHz beat, which a
       memoryless cubic cannot hold.
     - serious
     - One attempt: a 200 pH output emitter coil lifted the two-tone figure
       at slow_cold to -11.52 dBm but took the least S21 at the
       slow_bcs_rc_hot crossing to 11.98 dB, under the gain row, so the
       coil stays at 175 pH. The two-tone figure stood as a missed record
       row in signoff/pending until the stagger was re-balanced (section 5,
       finding N2).
     - then ``make two-tone TWO_TONE_CORNERS=tt,fast,slow_cold`` (table
       below); now the model bench (row two_tone_iip3) at every corner in CI.
   * - D1
     - On its first extraction the drawn core put the input stage's peak at
       21.9 GHz, near the 20 GHz limit, because full-width collector plates
       loaded c1.
     - serious
     - Collector strips of 1.2 um Metal3 with taps, and 5 um TopMetal2
       strips to the coil ports (design failures, section 6).
     - stagger (stagger_peak1 at least 21.63 GHz, at slow) on the extracted
       core at every corner.
   * - D2
     - On the extracted core with the 144 pH output emitter coil,
       tone_iip3 at slow_cold fell to -11.87 dBm, 0.13 dB inside its row.
     - serious
     - The output emitter coil is 175 pH: tone_iip3 is -10.91 dBm at
       slow_cold, and the least S21 is 14.06 dB, at slow.
     - tone (row tone_iip3) and sp (row gain) at every corner.
   * - D3
     - After the core was drawn, the wake transient stalled in the helper at
       a clk edge, first at tt and then, with a 1 Tohm rshunt, at slow_cold
       in CI.
     - serious
     - rshunt of 1 Tohm in the simulator options and a 40 kohm pull-down on
       the helper's collector (design failures, 1.10).
     - wake at every corner in CI and at the five crossings.
   * - D4
     - On the extracted core the stretch row gain_flatness reads 1.61 to
       1.95 dB, against 1.36 to 1.52 dB on the schematic.
     - minor
     - None: the row is a stretch row, and flattening the band would cost
       gain at slow or IIP3 at slow_cold. It stands in signoff/pending with
       its figure.
     - sp at every corner.
   * - D5
     - signoff prints rows of the amplifier's configuration as met "on the
       schematic", and its values.csv writes "schematic", although each run
       simulates the extracted core (each run's cells.spice holds "core,
       extracted by Magic").
     - minor
     - A pending row whose reason starts with "tool:". The README's results
       table names the netlist of each figure.
     - any bench's cells.spice in build/signoff/bigbandlna/spec.
   * - D6
     - The extracted core and the tighter simulator options made CI's wake
       bench the longest run, and CI took 35 minutes against its 30 minute
       aim.
     - minor
     - The wake bench runs to 300 ns and takes its settled gain from 250 to
       300 ns (drift against 200 to 250 ns), and the power-down bench
       averages 0.5 to 1 us. Boost ends by 55 ns and the drift stays under
       0.001 dB.
     - wake and pd at every corner (section 3.3).

3.1 Self-heating in the helper
------------------------------

The table gives the operating point with self-heating off in the helper, as
drawn, and on, from ``make selfheat``, which runs
``signoff sim signoff/extra/records.toml selfheat --corner tt,slow,slow_cold,fast --samples 0``
on the circuit and on a copy with selft=1 on XQh. Stage currents are in mA and
bline in V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage 1, off
     - Stage 1, on
     - Stage 2, off
     - Stage 2, on
     - bline, off
     - bline, on
   * - tt
     - 3.1041
     - 3.1040
     - 4.2557
     - 4.2556
     - 0.81898
     - 0.81898
   * - slow
     - 3.0704
     - 3.0704
     - 4.3764
     - 4.3764
     - 0.80081
     - 0.80081
   * - slow_cold
     - 3.0558
     - 3.0558
     - 4.1595
     - 4.1595
     - 0.88742
     - 0.88742
   * - fast
     - 3.1422
     - 3.1420
     - 4.0715
     - 4.0713
     - 0.86225
     - 0.86225

3.2 Linearity on the transistors
--------------------------------

The single-tone figures are tone_iip3 of the full run, on the extracted core.
The two-tone figures come from
``signoff sim signoff/extra/records.toml tone two_tone --corner tt,fast,slow_cold``
(``make two-tone``), two -35 dBm tones at 17.75 and 18.25 GHz, on the
extracted core at the same commit. The difference is the two-tone figure less
the single-tone one.

.. list-table::
   :header-rows: 1

   * - Corner
     - Single tone, dBm
     - Two tones, dBm
     - Difference, dB
   * - tt
     - -9.58
     - -10.51
     - -0.93
   * - fast
     - -9.18
     - -10.43
     - -1.25
   * - slow_cold
     - -10.91
     - -12.17
     - -1.27

tone_iip3 at slow is -9.85 dBm. The input 1 dB compression point on the
schematic, from the single-tone bench at rising levels, is -18.7 dBm at tt,
-17.6 dBm at fast, -19.1 dBm at slow and -20.4 dBm at slow_cold, so the fit's
top level of -32 dBm stays more than 11 dB below it.

3.3 Shorter wake and power-down benches
---------------------------------------

The wake bench is the longest run of CI, and the power-down bench the
second. The table compares the full run (wake to 400 ns, pd averaged over 1
to 2 us, five runs at a time beside three others) with the wake run (wake to
300 ns, pd over 0.5 to 1 us, five at a time beside three others) at the same
circuit. The wall times are of one run on this machine and only show the
ratio. Both benches give the same figures to the digits that the rows read.

.. list-table::
   :header-rows: 1

   * - Corner
     - wake_ns, 400 ns
     - wake_ns, 300 ns
     - gain_db, 400 ns
     - gain_db, 300 ns
     - ipd_ua, 2 us
     - ipd_ua, 1 us
     - wake minutes, 400 / 300 ns
     - pd minutes, 2 / 1 us
   * - tt
     - 36.494
     - 36.494
     - 16.927
     - 16.927
     - 0.0665
     - 0.0663
     - 31.2 / 19.4
     - 9.5 / 4.9
   * - slow
     - 24.158
     - 24.158
     - 15.902
     - 15.902
     - 0.0303
     - 0.0301
     - 26.6 / 21.3
     - 10.7 / 5.5
   * - slow_cold
     - 30.200
     - 30.200
     - 18.478
     - 18.478
     - 0.0303
     - 0.0301
     - 23.6 / 18.1
     - 9.9 / 5.1
   * - fast
     - 34.585
     - 34.583
     - 17.753
     - 17.753
     - 0.2792
     - 0.2792
     - 25.8 / 18.8
     - 11.6 / 5.2

drift_db, from 200 to 250 ns against 250 to 300 ns, is 0.00045 dB at most
(slow), against 0.00004 dB from 300 to 350 ns against 350 to 400 ns.

3.4 Crossings
-------------

The five crossings are corners of signoff/extra/crossings.toml: fast_hot_low
(ff, best-case passives and HBT, 85 C, 2.375 V and vddl 1.08 V),
slow_bcs_rc_cold and slow_bcs_rc_hot (ss MOS, wcs HBT, bcs rsil, rppd and
cap_cmim, 2.375 V, at -40 and 85 C) and fast_wcs_rc_cold and fast_wcs_rc_hot
(ff MOS, bcs HBT, wcs passives, 2.625 V, at -40 and 85 C). Rows that name
temperatures run at both, as at CI's corners. The benches are sp, nf, tone,
startup, loop, pd, stress and wake, without mismatch samples, on the
extracted core at the commit that made the helper's pull-down 40 kohm, with
the wake bench still at 400 ns and pd at 2 us. The table below is the output
of ``make crossings`` (measure/crossings.py), unedited.

Rows at the crossings, from ``signoff sim signoff/extra/crossings.toml sp nf tone startup loop pd stress wake --corner fast_hot_low,slow_bcs_rc_cold,slow_bcs_rc_hot,fast_wcs_rc_cold,fast_wcs_rc_hot --samples 0``.
Each cell is the row's worst figure at that case; a temperature is
named where the row runs at several.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - fast_hot_low
     - slow_bcs_rc_cold
     - slow_bcs_rc_hot
     - fast_wcs_rc_cold
     - fast_wcs_rc_hot
   * - gain
     - >= 12 dB
     - 13.69
     - 15.44
     - 12.7
     - 17.8
     - 15.28
   * - noise_figure
     - <= 5 dB
     - 3.093
     - 2.346
     - 3.846
     - 1.685
     - 2.796
   * - input_match
     - <= -6 dB
     - -7.894
     - -9.321
     - -7.944
     - -9.256
     - -7.593
   * - wake_up
     - <= 100 ns
     - 32.42
     - 25.21
     - 20.97
     - 51.68
     - 55.94
   * - power_down_current
     - <= 2 uA
     - 0.2342
     - 0.03036
     - 0.03036
     - 0.279
     - 0.279
   * - stability_k
     - >= 1
     - 5.637
     - 4.884
     - 8.27
     - 2.937
     - 5.18
   * - stability_b
     - >= 0
     - 0.005
     - 0.0041
     - 0.0054
     - 0.0057
     - 0.0075
   * - vce_max
     - <= 1.5 V
     - 1.397 (-40 C)
     - 1.44 (-40 C)
     - 1.44 (-40 C)
     - 1.361 (85 C)
     - 1.361 (85 C)
   * - startup_stage1
     - >= 2.4 and <= 3.6 mA
     - 3.114 (85 C)
     - 3.051 (85 C)
     - 3.051 (85 C)
     - 3.257 (85 C)
     - 3.257 (85 C)
   * - startup_stage2
     - >= 3.6 and <= 5.4 mA
     - 4.003 (-40 C)
     - 4.1 (-40 C)
     - 4.1 (-40 C)
     - 4.144 (-40 C)
     - 4.144 (-40 C)
   * - function_typical
     - >= 12 dB
     - 15.51
     - 16.92
     - 14.4
     - 19.35
     - 17.27
   * - function
     - >= 12 dB
     - 15.51
     - 16.92
     - 14.4
     - 19.35
     - 17.27
   * - noise_figure_typical (stretch)
     - <= 4 dB
     - 3.093
     - 2.346
     - 3.846
     - 1.685
     - 2.796
   * - gain_flatness (stretch)
     - <= 1.5 dB
     - 2.005 missed (stretch)
     - 1.658 missed (stretch)
     - 1.751 missed (stretch)
     - 2.057 missed (stretch)
     - 2.253 missed (stretch)
   * - wake_settled
     - <= 0.1 dB
     - 7.323e-05
     - 5.952e-06
     - 4.64e-05
     - 0.0002077
     - 6.872e-05
   * - loop_phase_margin
     - >= 60 deg
     - 88.66
     - 87.35
     - 91.05
     - 84.42
     - 87.1
   * - loop_phase_margin_boost
     - >= 60 deg
     - 82.95
     - 87.83
     - 89.83
     - 81.42
     - 80.65
   * - tone_iip3
     - >= -12 dBm
     - -8.397
     - -9.71
     - -8.726
     - -10.34
     - -9.335

Missed: gain_flatness at fast_hot_low, gain_flatness at slow_bcs_rc_cold, gain_flatness at slow_bcs_rc_hot, gain_flatness at fast_wcs_rc_cold, gain_flatness at fast_wcs_rc_hot.


4 Findings on the model, the timer's bench and its flow
=======================================================

The behavioural model, the timer's bench around it and the timer's flow were
reviewed against the rows they serve, with the runs named below. The CI run
is the sign-off run of .ci/run on a fresh clone of 597ba32. The records
run is ``make model-records`` at c077a3d.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - Q1
     - The memoryless cubic, fitted to the magnitude of one tone from 1 to
       2 ns, read two tones 0.97 dB above the transistors at tt (-9.54
       against -10.51 dBm) and 1.28 dB above at slow_cold (-10.89 against
       -12.17 dBm). The iip3 row was met on the model while the transistors'
       own two-tone figure missed -12 dBm.
     - serious
     - A quadrature cubic fitted on the single tone's phase, and a fast and
       a slow envelope term with quadrature parts fitted on a level step of
       one tone, none of them fitted on two tones (section 5, finding N1).
     - model (rows iip3, two_tone_iip3, model_iip3_agreement) at every corner
       in CI.
   * - Q2
     - The model is fitted at 18 GHz. Refitted across the band it read
       -12.06 dBm at 21 GHz at slow_cold (records run at c077a3d). On the
       re-balanced core the transistors' own two tones read -12.04 dBm at
       21 GHz and -12.92 dBm at 24 GHz at slow_cold, and the model -12.68 dBm
       at 24 GHz (``make model-records`` at 263f6ad).
     - minor
     - None: the row is at 18 GHz, where the least figures are -10.38 dBm on
       the transistors and -10.00 dBm on the model. The band is recorded in
       doc/records/model_iip3_band.csv and in the README.
     - records run.
   * - Q3
     - The model's wake-up time follows a first-order fit to the stage
       currents, which start about 10 ns late and overshoot while boosted.
       It reads 32.5, 43.2, 55.2 and 25.4 ns at tt, slow, slow_cold and
       fast, against 36.5, 24.2, 30.2 and 34.6 ns on the transistors, so it
       even orders the corners differently.
     - minor
     - None: the wake-up row is judged on the transistors with the timer
       co-simulated, and the model's figure is printed as an estimate. The
       fit is described in design failures 8.1.
     - model and wake at every corner in CI.
   * - Q4
     - The model's gain must agree with S21 from a run its fit does not
       use (finding M9).
     - serious
     - a1 comes from the transient single-tone fit and is compared with the
       .sp S21 at 18 GHz: 0.016 to 0.032 dB at the four corners, and within
       0.28 dB from 12 to 24 GHz in the records run.
     - model (row model_agreement) at every corner in CI; records run.
   * - T1
     - With en 0.2 ns after a clock edge, boost lasts 54.80 ns at the
       model's input, 0.2 ns inside the 55 ns bound.
     - minor
     - None: the interval is BOOST_CYCLES plus the synchroniser's two to
       three periods, so one en phase sits near each end by design (50.20 ns
       with en 0.2 ns before an edge).
     - timer bench (row timer_bench) in CI.
   * - T2
     - OpenSTA breaks the loop from done through the boost gate, the
       inverter and the clock gate to done's clock pin at the boost gate,
       so it times neither the clock-gating check of the OR gate's enable
       nor the path from done. report_check_types finds no gating path.
     - serious
     - flow/sta.tcl sums the routed arcs from done's clock pin to the gate's
       enable, derated, against clk at the gate's other input, at each
       corner alone. Rows timer_gate_setup and timer_gate_hold hold both
       margins above 0: 1.61 ns and 0.31 ns, the worse of slow
       and fast.
     - flow (rows timer_gate_setup, timer_gate_hold) in CI.
   * - T3
     - When en falls, its asynchronous clear reaches the flops 0.2 to 0.3 ns
       after en at slow, while the clock gate's rising edge from boost
       falling reaches them about 0.8 ns after en. The order is not
       constrained.
     - minor
     - None needed: the clear is held as long as en is low, so a flop that
       took the edge first is cleared at once after it. The timer bench drops
       en during boost and pulses it low for 3 ns.
     - timer bench in CI (functional, with the RTL's zero delays); the arc
       times are from the flow's report of the routed block.
   * - F1
     - The flow's final timing uses its one nominal extraction at both
       corners, not the largest wire RC at slow and the least at fast.
     - minor
     - None: the timer's wires are a few um long, and the least slack is
       0.138 ns (hold, fast).
     - flow in CI.
   * - F2
     - The KLayout check of the timer's GDS, run once outside CI, flags 14
       density and fill items of the unfilled block.
     - minor
     - None: fill is placed with the chip. No width or spacing error was
       found. The check is not run in CI.
     - one run of the flow's KLayout check outside CI.
   * - F3
     - en is asynchronous to clk. The flow bounds it with set_max_delay of
       1 ns and no hold check.
     - minor
     - None: the two-flop synchroniser takes en, and the bound only keeps
       the flow from leaving the path untimed.
     - flow in CI (en to boost at slow is the worst setup path).


5 Findings on the margins
=========================

The signed-off amplifier was reviewed again where a design review looks after
the rows: the model's IIP3 against two tones on the transistors, the gain's
flatness and the input match, the wake-up envelope and a supply step while
receiving. Each finding is listed below in the form of section 1. The CI run
here is the sign-off run of .ci/run on a fresh clone of 75679ca, which ended
with SIGNOFF PASS on both configurations (its datasheet step then stopped on
the wake bench's new phase lines, since read by measure/plots.py), and every
figure in the fix column is from it, on the extracted core, unless a run is
named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - N1
     - The model's IIP3 read 0.9 to 1.3 dB above two tones on the
       transistors (finding Q1), so the binding iip3 row rested on a model
       that was optimistic about its own transistors.
     - serious
     - Two tones at 17.75 and 18.25 GHz on the transistors run in the model
       bench at every corner, with a project row of at least -11 dBm. The
       model has a quadrature cubic and two envelope terms fitted on the
       single tone and a level step, never on two tones (design failures
       8.6 and 8.9). Two tones on the transistors: -8.97, -9.12, -10.38 and
       -8.59 dBm at tt, slow, slow_cold and fast. The model agrees within
       0.38 dB (slow_cold).
     - model (rows two_tone_iip3, model_iip3_agreement, iip3) at every
       corner in CI.
   * - N2
     - The extraction cost about 1.5 dB of two-tone IIP3 at tt.
     - serious
     - Traced to the interstage node's wiring (b2 and c1), which pulled the
       input stage's peak towards 18 GHz and raised the gain ahead of the
       output stage (design failures 7.3). The input collector coil is
       350 pH instead of 395 pH.
     - model (row two_tone_iip3) and stagger (row stagger_peak1) at every
       corner in CI.
   * - N3
     - Gain flatness (stretch) missed at 1.61 to 1.95 dB: the band's low end
       sat about 2 dB under the mid-band, and the top end fell at slow.
     - minor
     - The stagger was re-balanced on the extracted netlist: input coil
       420 pH, input emitter coil 80 pH, input collector coil 350 pH,
       output collector coil 580 pH, output emitter coil 185 pH, RL2
       295 ohm and Rf1 490 ohm (design failures 7.4). Flatness is 0.71 to
       1.41 dB (slow), with the lowest S21 13.51 dB (slow). The noise figure
       rose to 4.11 dB at slow from the larger input coil's loss.
     - sp (rows gain, gain_flatness, gain_mismatch) and nf at every corner in
       CI.
   * - N4
     - S11 was -7.63 dB at slow.
     - minor
     - The 420 pH input coil resonates the input's series capacitance near
       12 GHz: S11 is -8.78 dB at worst (fast, at 24 GHz).
     - sp (row input_match) at every corner in CI.
   * - N5
     - The wake envelope at tt overshot its settled gain by 1.9 dB while
       boost was high and settled within 1 dB only at 36.5 ns.
     - serious
     - The boosted operating point was already the settled one; the output
       stage was kicked through its base capacitors by the 9 ns vdda ramp
       while the bias line overshot. The ramp is now 5 ns and the iref
       capacitor 0.44 pF (design failures 1.11, 1.12). Overshoot 0.23 to
       0.42 dB and wake-up 20.9 to 29.95 ns (slow). The input stage's own
       supply resistor slowed its wake-up, which a 0.35 pF Cf1 and a 46 ohm
       Rs1 bring back under 30 ns (1.14).
     - wake (rows wake_up, wake_overshoot, wake_settled, function) at every
       corner in CI; ``make wake-phases``.
   * - N6
     - The wake transient was reported to stall at slow_cold with en 1.3 ns
       after a clk edge, the helper's saturation while vdda ramps.
     - serious
     - The stall did not come back at 54cc04e or later. The 5 ns ramp
       shortens the saturation (2.1 ns at tt instead of 10.2 ns), but does
       not remove it: a switched vdd feed of the helper removed it and
       slowed the wake-up to 55.6 ns, and the helper still saturates on a
       slow supply ramp (1.13). rshunt, the reverse diode and the pull-down
       stay.
     - ``make wake-phases`` on the circuit of 75679ca: eight en phases
       across the clock period at slow_cold and fast, each completed, wake-up
       29.71 to 29.72 ns and 20.85 to 20.86 ns (doc/records/wake_phases.csv).
   * - N7
     - A 50 mV supply step with 100 ps edges while receiving moved the gain
       by up to 2.84 dB at fast, because the collector steps reach the RF
       bases through Cf1, Cc and Cf2.
     - serious
     - Stage supply resistors of 46 and 63 ohm, so a stage's own current
       change holds its collector (design failures 9.1): 0.69 to 0.88 dB
       (fast). They cost 0.14 and 0.28 V of collector headroom and about
       0.4 dB of two-tone IIP3 (7.6).
     - supply_step (row supply_step, at most 1 dB) at every corner in CI.
   * - N8
     - With the supply resistors and the faster ramp, Q1 reached 1.58 V at
       fast and -40 C while its base was still charging.
     - serious
     - casc 0.2 V lower in the generator and in the booster's precharge
       (design failures 2.4): 1.44 V at worst (Q1, fast, -40 C).
     - stress (row vce_max) at every corner at -40 and 85 C in CI.
   * - N9
     - The documents named neither the power-up sequence (en high through a
       supply ramp of tens of ns lifts an HBT over 1.5 V at fast) nor the
       wake rows' reference (a 1 ns step overshoots over 1 dB).
     - serious
     - Stated in the en and iref pin rows and the README.
     - tests/test_datasheet.py checks both pin rows' sentences.

5.1 Crossings
-------------

The five crossings of section 3.4 were run again on the circuit of the CI
run (75679ca), with the supply step and model benches added. Every binding
row and every row added in this section holds at each of them. Two stretch
rows read outside their limits there. gain_flatness is 1.58 dB at
fast_wcs_rc_hot, against 1.41 dB at worst over the four corners, and stands
in signoff/pending. noise_figure_typical is a row of the typical corner only,
and its 4.39 dB at slow_bcs_rc_hot is the slow crossing's noise figure, under
the 5 dB of noise_figure. The table below is the output of ``make
crossings`` (measure/crossings.py), unedited.

Rows at the crossings, from ``signoff sim signoff/extra/crossings.toml sp nf tone startup loop pd stress wake supply_step model --corner fast_hot_low,slow_bcs_rc_cold,slow_bcs_rc_hot,fast_wcs_rc_cold,fast_wcs_rc_hot --samples 0``.
Each cell is the row's worst figure at that case; a temperature is
named where the row runs at several.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - fast_hot_low
     - slow_bcs_rc_cold
     - slow_bcs_rc_hot
     - fast_wcs_rc_cold
     - fast_wcs_rc_hot
   * - gain
     - >= 12 dB
     - 13.21
     - 14.82
     - 12.26
     - 16.91
     - 14.48
   * - noise_figure
     - <= 5 dB
     - 3.59
     - 2.757
     - 4.39
     - 2.049
     - 3.285
   * - input_match
     - <= -6 dB
     - -10.48
     - -10.21
     - -10.23
     - -9.36
     - -10.05
   * - wake_up
     - <= 100 ns
     - 20.36
     - 24.09
     - 23.84
     - 25.76
     - 23.88
   * - power_down_current
     - <= 2 uA
     - 0.2341
     - 0.03022
     - 0.03022
     - 0.2793
     - 0.2793
   * - iip3
     - >= -12 dBm
     - -7.854
     - -9.078
     - -8.181
     - -9.202
     - -8.54
   * - stability_k
     - >= 1
     - 4.742
     - 4.115
     - 7.383
     - 2.331
     - 4.419
   * - stability_b
     - >= 0
     - 0.0086
     - 0.007
     - 0.0091
     - 0.0098
     - 0.0127
   * - vce_max
     - <= 1.5 V
     - 1.396 (-40 C)
     - 1.469 (-40 C)
     - 1.469 (-40 C)
     - 1.402 (-40 C)
     - 1.402 (-40 C)
   * - startup_stage1
     - >= 2.4 and <= 3.6 mA
     - 3.066 (85 C)
     - 3.03 (85 C)
     - 3.03 (85 C)
     - 3.117 (85 C)
     - 3.117 (85 C)
   * - startup_stage2
     - >= 3.6 and <= 5.4 mA
     - 3.934 (-40 C)
     - 4.053 (-40 C)
     - 4.053 (-40 C)
     - 4.017 (-40 C)
     - 4.017 (-40 C)
   * - function_typical
     - >= 12 dB
     - 14.48
     - 15.68
     - 13.47
     - 17.85
     - 15.97
   * - function
     - >= 12 dB
     - 14.48
     - 15.68
     - 13.47
     - 17.85
     - 15.97
   * - model_agreement
     - <= 0.7 dB
     - 0.001642
     - 0.001406
     - 0.001173
     - 0.002201
     - 0.003184
   * - noise_figure_typical (stretch)
     - <= 4 dB
     - 3.59
     - 2.757
     - 4.39 missed (stretch)
     - 2.049
     - 3.285
   * - gain_flatness (stretch)
     - <= 1.5 dB
     - 1.317
     - 0.9163
     - 1.244
     - 1.253
     - 1.581 missed (stretch)
   * - wake_settled
     - <= 0.1 dB
     - 0.000141
     - 2.746e-05
     - 0.0001053
     - 0.003139
     - 0.005747
   * - supply_step
     - <= 1 dB
     - 0.7763
     - 0.8957
     - 0.807
     - 0.6969
     - 0.6136
   * - wake_overshoot
     - <= 1 dB
     - 0.4347
     - 0.246
     - 0.3803
     - 0.4007
     - 0.6713
   * - loop_phase_margin
     - >= 60 deg
     - 90.38
     - 89.49
     - 92.98
     - 86.79
     - 89.14
   * - loop_phase_margin_boost
     - >= 60 deg
     - 80.21
     - 86.77
     - 88.59
     - 78.45
     - 77.27
   * - tone_iip3
     - >= -12 dBm
     - -7.583
     - -8.166
     - -7.726
     - -9.075
     - -8.607
   * - two_tone_iip3
     - >= -11 dBm
     - -7.774
     - -9.333
     - -8.24
     - -9.519
     - -8.536
   * - model_iip3_agreement
     - <= 0.5 dB
     - 0.08026
     - 0.255
     - 0.05955
     - 0.3175
     - 0.004549

Missed: noise_figure_typical at slow_bcs_rc_hot, gain_flatness at fast_wcs_rc_hot.

6 Findings on the differential version
======================================

The plan of the differential version, an active balun in place of the output
stage, was reviewed by hand calculation at 18 GHz before it was built. Each
finding is listed below in the form of section 1. The run here is
``signoff run signoff/bigbandlna_diff.toml`` at 947738c, which ended with
SIGNOFF PASS (29 of 29 rows, its fault caught), and every figure is from it,
on the schematic, unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - D1
     - The tail coil's DC resistance, about 10 ohm, lifts the pair's
       emitters by about 90 mV that the single-ended reference does not
       copy, so each side would fall to 1.3 to 1.6 mA.
     - serious
     - The pair has its own reference leg, helper, twin and filter
       (circuit/bias_pair.sp) with an emitter resistor of
       30 x (R_LE2 + 2 R_LT), 630 ohm of rppd. Its current is copied from
       the cascode-base generator's gate (design failures 10.1). Each side
       runs at 4.28 to 4.57 mA.
     - startup (rows startup_stage2p, startup_stage2n) at every corner at
       -40 and 85 C in CI.
   * - D2
     - A shared bias line would pass both sides' base current through R_F2,
       so the gain would step down about 1 dB when boost ends.
     - serious
     - The pair's own filter and twin are shorted by booster_pair at
       1 : 1/60 during boost. The settled transient gain lies 0.035 to
       0.061 dB from the .ac gain at 18 GHz, and the overshoot after the
       first entry into the 1 dB band is at most 0.26 dB.
     - wake (rows wake_up, wake_settled, wake_overshoot, function) and
       startup at every corner in CI.
   * - D3
     - Above the tail's resonance the tail term subtracts the emitter
       reactance, and Rf2p acts on the p side alone, so the amplitude
       imbalance would pass 1 dB at 24 GHz.
     - serious
     - The largest term found on the transistors was neither: Q3p's
       base-collector capacitance feeds the driven side alone, 0.5 dB at
       12 GHz rising to 2.7 dB at 24 GHz (design failures 10.2). The tail is
       tuned near 13.5 GHz, so its term falls across the band against that
       rise, and the n side is loaded less. Amplitude imbalance 0.35 to
       0.49 dB (slow), 0.31 to 0.52 dB over ten mismatch samples, phase
       imbalance 2.4 to 5.1 degrees.
     - sp (rows amplitude_imbalance, amplitude_imbalance_mismatch,
       phase_imbalance) at every corner and ten samples at tt in CI.
   * - D4
     - The pair's two-tone IIP3 was expected 0.2 to 1.3 dB below the
       single-ended output stage's, on a margin of about 2 dB at slow_cold.
     - serious
     - L_E2p and L_E2n stay at 185 pH. On the differential output the
       two-tone IIP3 is -4.56 dBm at tt and -5.44 dBm at worst (slow_cold),
       4 to 5 dB above the single-ended amplifier's, because each collector
       swings half the output and the products that the two sides share
       cancel in the differential output.
     - two_tone (row iip3) at every corner in CI.
   * - D5
     - Repeating every single-ended bench for the differential netlist would
       take CI past 30 minutes.
     - serious
     - The differential configuration runs sp with ten samples, nf, two
       tones, power, power-down, startup, loop and one 150 ns wake per
       corner that probes every HBT. Its sign-off run took 9 min 40 s with
       seven jobs. The stress bench, the timer and the model stay with the
       single-ended configuration. make signoff runs the configurations side
       by side: .ci/run on a fresh clone took 19 min 44 s at 9988aac, against
       21 min 22 s at c7140aa with the configurations one after another
       (while short sp runs shared the machine).
     - CI wall time on a fresh clone (README section 6).
   * - D6
     - The n side's feedback resistor to an AC-grounded base gives it about
       twice the p side's output resistance.
     - minor
     - Open. With the same resistors and coils on both sides the simulated
       output impedances at tt were 115 + j47 against 130 + j61 ohm at
       12 GHz and 81 - j76 against 69 - j94 ohm at 18 GHz (p against n),
       with S22 at -3.6 dB and S33 at -2.7 dB, far closer than the estimate.
       The balance trim loads the n side less, so its impedance is now
       184 + j64 ohm at 12 GHz, and S33 is -1.89 dB at tt and -1.64 dB at
       slow against S22 of -3.60 and -2.92 dB. A capacitor of 15 to 30 fF from either collector to the
       other side's cascode emitter did not balance the sides (sp at tt).
       S22 and S33 have no limit and are printed.
     - sp prints s22_max_db and s33_max_db at every corner.
   * - D7
     - The header and Rs2 drops were left out of the headroom budget.
     - minor
     - Budgeted. At slow the header drops 56 mV, and Q3 keeps 0.85 V and Q4
       0.96 V of collector-emitter voltage (sp prints header_drop_mv,
       vce_q3_v and vce_q4_v at the operating point).
     - sp at every corner; vce_max_startup and vce_max_wake at -40 and
       85 C.
   * - D8
     - A 10 % shift of the tail capacitance would take a band edge's tail
       impedance down to 165 to 185 ohm.
     - minor
     - The tail's capacitance is set by an 85 fF cap_cmim, which is largest
       at the slow corners (wcs): 551 and 83 ohm at 12 and 24 GHz there,
       against 422 and 92 ohm at tt and 338 and 105 ohm at fast. The
       imbalance rows hold at every corner, so the tail is sized at the
       corner with the most capacitance.
     - sp (z_tail_12_ohm and z_tail_24_ohm printed; imbalance rows) at
       every corner.

6.1 Stage currents over mismatch
--------------------------------

The mismatch rows of both versions judge the gain at tt alone. While the
differential version was signed off, its start-up and sp benches were also
run over the ten fixed-seed samples, outside the rows, with
``signoff sim signoff/bigbandlna_diff.toml startup --corner tt --samples 10``
and ``signoff sim signoff/bigbandlna_diff.toml sp --corner slow --samples 10``
at 6c97305, on the schematic. The stage currents spread far more than the
corners move them, and the input stage and the pair move together, so the
spread comes from the shared reference leg (its Nx = 1 reference against the
Nx = 10 stage devices) rather than from the pair's own copy. This finding is
open and stands in signoff/pending, and it bears on the single-ended
amplifier as well, whose bias is the same.

.. list-table::
   :header-rows: 1

   * - Figure, ten samples
     - Least
     - Greatest
     - Sigma
     - Without mismatch
   * - Input-stage current, tt (27 C)
     - 2.78 mA
     - 3.62 mA (sample 8)
     - 0.30 mA
     - 3.03 and 3.07 mA at -40 and 85 C
   * - p side's current, tt (27 C)
     - 3.84 mA
     - 5.39 mA (sample 2)
     - 0.47 mA
     - 4.30 and 4.53 mA at -40 and 85 C
   * - Lowest S_ds21 at slow
     - 11.98 dB (sample 10)
     - 13.21 dB
     - 0.41 dB
     - 12.50 dB

7 Findings on the drawn blocks
==============================

The plan's section on the remaining layouts was reviewed before the bias,
booster, power switch and level shifter were drawn (G5 to G9), and the drawn
blocks raised further findings of their own (B1 to B7). Each is listed in the
form of section 1. The CI run here is the sign-off run of .ci/run on a fresh
clone of 21e5f3a, in which ``signoff run signoff/bigbandlna.toml`` (36 of 36
rows, 3 faults caught) and ``signoff run signoff/bigbandlna_diff.toml`` (29
of 29 rows, its fault caught) ended with SIGNOFF PASS with all five drawn
blocks extracted; signoff/core.toml failed there on its fault's build
(finding B1). Block figures are from each block's own configuration in the
same run. The next CI run, on a fresh clone of aba6b9b after the fix of B1,
ended with SIGNOFF PASS on all seven configurations and gave the same
figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - G5
     - The power switch was to be drawn for 10 mA, while the differential
       version draws about 14.5 mA through it, 35 to 45 % over the bars'
       rating, which no DRC, LVS or row would catch.
     - serious
     - The source and drain bars and their vias are sized for 15 mA at the
       kit's current-density limit (widths and limit in a comment beside
       them in layout/power_switch.py). The header has 86 fingers (design
       failures 11.3) and drops 58.9 mV at 14.5 mA at slow, extracted with
       the bars' resistance; in the differential version it drops 51.8 mV
       at slow.
     - signoff/power_switch.toml row header_drop (at most 60 mV at slow);
       sp of signoff/bigbandlna_diff.toml prints header_drop_mv.
   * - G6
     - The plan's tail impedance was wrong, so the imbalance runs from about
       +0.43 dB at 12 GHz to -0.79 dB at 24 GHz, leaving little for corners
       and mismatch.
     - minor
     - Checked on the drawn blocks (table 7.1). The imbalance is +0.25 to
       +0.47 dB at 12 GHz and -0.42 to +0.04 dB at 24 GHz over the corners,
       and -0.81 to -0.01 dB at 24 GHz over the ten samples. L_T of
       1.15 and 1.45 nH were run against 1.3 nH: the worst corner's
       imbalance rises from 0.49 to 0.64 and 0.55 dB, so 1.3 nH stays.
     - sp of signoff/bigbandlna_diff.toml (rows amplitude_imbalance and
       amplitude_imbalance_mismatch); the L_T runs of table 7.1.
   * - G7
     - The plan gave Q3 and Q4 1.05 V of headroom at slow; Q3 has less,
       because its emitters sit up on L_T's resistance.
     - minor
     - Each device's figure is stated (README section 6): at slow Q3 keeps
       0.854 V and Q4 0.965 V of collector-emitter voltage, at tt 0.931 and
       1.127 V, with the extracted power switch.
     - sp of signoff/bigbandlna_diff.toml prints vce_q3_v and vce_q4_v at
       every corner.
   * - G8
     - The plan drew the differential core from the single-ended core as
       drawn, which has no steering cascode, and left the gain switch off
       the list of blocks.
     - minor
     - No core was drawn twice. The differential core stays a netlist
       (signoff/pending, diff_blocks_drawn) until the low-gain mode is
       built, and the gain switch is drawn with that mode.
     - signoff/pending row diff_blocks_drawn.
   * - G9
     - The level shifter's row was set at slow, while its weak case is
       1.08 V vddl at slow_cold, a corner that a configuration copied from
       the core's has not.
     - minor
     - signoff/level_shifter.toml adds slow_cold and runs the delay into the
       boost shifter's load there (1.38 ns), and a second row runs it at
       every corner, because the latch was slowest at slow (1.75 ns, design
       failures 11.4).
     - signoff/level_shifter.toml rows shifter_delay (at most 2 ns at
       slow_cold) and shifter_delay_corners.
   * - B1
     - The core's planted layout fault failed to build in CI: the kit's PCell
       library writes each preprocessed module to one fixed file name in the
       temporary folder and deletes it after import, and the configurations
       build side by side, so one script deleted another's file.
     - serious
     - layout/draw.py gives each script a temporary folder of its own before
       the kit's library is imported.
     - signoff/core.toml fault missing_base_via in make check, beside the
       other configurations.
   * - B2
     - The booster's precharge alone put casc 78 mV above the generator's
       settled level at tt, because its trim had been set with the
       generator also driving casc.
     - serious
     - XRpu is 471 ohm: 1.5 mV at tt, up to 7.6 mV at fast (design failures
       11.2).
     - signoff/booster.toml rows casc_precharge (at most 30 mV at tt) and
       casc_precharge_corners.
   * - B3
     - Magic writes every MOS finger as its own device, which made the wake
       bench about four times slower on the extractions.
     - serious
     - layout/merge_fingers.py merges parallel fingers of one size into one
       device before the amplifier simulates them (make extract); the
       figures agree within 0.02 ns and 5 mdB (design failures 11.5).
     - tests/test_merge_fingers.py; every amplifier bench in CI.
   * - B4
     - The highest collector-emitter voltage rose from 1.46 to 1.49 V (Q2,
       fast at -40 C) when the four blocks were extracted, 10 mV under the
       1.5 V row.
     - serious
     - None yet; the row holds. The peak comes about 15 ns after each
       enable, as Q1 turns on while s1 is still unloaded. The wiring on the
       generator copy's base (cmb) delays casc by about 2 ns, 25 mV of the
       rise, and the extracted power switch 5 mV (single-block runs in a
       scratch copy at 698b99b). Raising the settled casc and the booster's
       precharge by about 45 mV (XRh2 8.8 um, XRpd 2.45 um) gave 1.443 V on
       Q2 in that copy, with the helper then at 1.462 V; it is not applied
       yet.
     - stress (row vce_max) at every corner at -40 and 85 C in CI.
   * - B5
     - Over the ten mismatch samples the lowest S21 spreads with a sigma of
       about 0.38 dB at tt, loose for a bias that copies the stage devices at
       one density.
     - serious
     - Open. With mismatch on all devices the sigma is 0.385 dB, with the
       reference's mismatch off 0.218 dB and with every bias HBT's off
       0.224 dB (schematic, tt). The kit's HBT mismatch is 10 % of area per
       instance whatever its size, so no drawing or size change narrows it;
       it stands in signoff/pending (bias_current_mismatch).
     - sp of signoff/bigbandlna.toml with ten samples (row gain_mismatch,
       13.90 dB at worst in the CI run).
   * - B6
     - At slow_bcs_rc_hot the lowest S21 over the ten samples falls under
       12 dB.
     - serious
     - Open after three recorded attempts (design failures 11.8); it stands
       in signoff/pending (gain_at_crossings_over_mismatch) with the figure
       of table 7.2.
     - table 7.2, sp at the five crossings with ten samples.
   * - B7
     - The gain flatness read 1.58 dB at fast_wcs_rc_hot, over the 1.5 dB
       stretch row.
     - minor
     - L_C2 is 610 pH (design failures 11.7).
     - make crossings (table 7.2).

7.1 Imbalance of the differential version at the band edges
------------------------------------------------------------

The table gives 20 log10 of abs(S21 / S31) at 12, 18 and 24 GHz, read from
the Touchstone files of the sp bench of the CI run, at the four corners and
for the ten samples at tt, and from ``signoff sim
signoff/bigbandlna_diff.toml sp --corner tt,slow,slow_cold,fast --samples 0``
in copies of the same commit with L_T changed. The figures are in dB.

.. list-table::
   :header-rows: 1

   * - Case
     - 12 GHz
     - 18 GHz
     - 24 GHz
   * - tt
     - 0.34
     - 0.24
     - -0.23
   * - slow
     - 0.47
     - 0.44
     - 0.04
   * - slow_cold
     - 0.42
     - 0.28
     - -0.29
   * - fast
     - 0.25
     - 0.09
     - -0.42
   * - ten samples at tt
     - 0.17 to 0.40
     - -0.11 to 0.36
     - -0.81 to -0.01
   * - L_T 1.15 nH, four corners
     - 0.40 to 0.62
     - 0.25 to 0.59
     - -0.25 to 0.18
   * - L_T 1.45 nH, four corners
     - 0.12 to 0.34
     - -0.04 to 0.32
     - -0.55 to -0.07

The largest imbalance over the band, the row's figure, is 0.49 dB at slow
with 1.3 nH, 0.64 dB with 1.15 nH and 0.55 dB with 1.45 nH; the worst sample
reads 0.81 dB, 0.19 dB inside the 1 dB row.

7.2 Rows before and after the extraction of the four blocks
-----------------------------------------------------------

The table compares the CI run with ``signoff run --only spec`` of both
amplifier configurations at the same commit in a copy whose configurations
leave out the four blocks' layouts, so that only the core is extracted
there and the four blocks run from their netlists. The netlists carry no
estimated wire loads since the blocks were drawn. Rows that did not move by
more than their last printed digit are left out.

.. list-table::
   :header-rows: 1

   * - Row
     - tt, blocks from netlists
     - tt, blocks extracted
     - Worst, blocks from netlists
     - Worst, blocks extracted
   * - wake_up
     - 22.93 ns
     - 21.32 ns
     - 30.09 ns, slow
     - 27.34 ns, slow_cold
   * - wake_overshoot
     - 0.386 dB
     - 0.318 dB
     - 0.386 dB, tt
     - 0.331 dB, slow
   * - vce_max
     - 1.395 V
     - 1.399 V
     - 1.460 V, fast at -40 C
     - 1.490 V, fast at -40 C
   * - supply_step
     - 0.757 dB
     - 0.762 dB
     - 0.878 dB, fast
     - 0.876 dB, fast
   * - loop_phase_margin_boost
     - 83.1 deg
     - 80.8 deg
     - 78.6 deg, fast
     - 76.0 deg, fast
   * - gain_mismatch
     -
     -
     - 14.11 dB, sample 6
     - 13.90 dB, sample 8
   * - model_iip3_agreement
     - 0.186 dB
     - 0.200 dB
     - 0.384 dB, slow_cold
     - 0.391 dB, slow_cold
   * - differential wake_up
     - 24.99 ns
     - 23.97 ns
     - 35.93 ns, slow
     - 33.37 ns, slow
   * - differential vce_max_wake
     - 1.366 V
     - 1.383 V
     - 1.461 V, fast
     - 1.484 V, fast
   * - differential wake_overshoot
     - 0.127 dB
     - 0.094 dB
     - 0.235 dB, fast
     - 0.208 dB, fast
   * - differential amplitude_imbalance_mismatch
     -
     -
     - 0.796 dB, sample 3
     - 0.813 dB, sample 3

Every S-parameter, noise, linearity, power and start-up row moved by less
than 0.02 dB, 0.3 uA or 0.01 mA. The sample rows moved more than any
nominal row, although the nominal gain at tt did not move, so the samples
are not taken to draw the same offsets for the extracted blocks as for their
netlists, and those two rows are not a like-for-like comparison.

7.3 Crossings, and ten samples at each
--------------------------------------

The five crossings of section 3.4 were run again on the circuit and
benches of cc75499, whose circuit is that of the CI run at c0c12ea (README
section 2), with every drawn block extracted. Every binding row holds at
each crossing; the rows gain and noise_figure read 12.35 dB and 4.74 dB at
slow_bcs_rc_hot, where they have the least margin. The misses are the
low-gain supply step, open at the corners too (signoff/pending,
supply_step_low), at four crossings with 1.42 dB at worst, and the stretch
row gain_flatness, 1.70 dB at fast_wcs_rc_hot (signoff/pending,
gain_flatness_at_crossing). The table below is the output of ``make
crossings`` (measure/crossings.py), unedited.

Rows at the crossings, from ``signoff sim signoff/extra/crossings.toml sp nf tone startup loop pd stress wake supply_step model --corner fast_hot_low,slow_bcs_rc_cold,slow_bcs_rc_hot,fast_wcs_rc_cold,fast_wcs_rc_hot --samples 0``.
Each cell is the row's worst figure at that case; a temperature is
named where the row runs at several, and "-" marks a case that is
not one of the row's corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - fast_hot_low
     - slow_bcs_rc_cold
     - slow_bcs_rc_hot
     - fast_wcs_rc_cold
     - fast_wcs_rc_hot
   * - gain
     - >= 12 dB
     - 13.34
     - 15.02
     - 12.35
     - 17.12
     - 14.58
   * - noise_figure
     - <= 5 dB
     - 3.696
     - 2.901
     - 4.739
     - 2.067
     - 3.407
   * - input_match
     - <= -6 dB
     - -10.14
     - -11.73
     - -10.58
     - -9.983
     - -9.701
   * - wake_up
     - <= 100 ns
     - 18.78
     - 21.84
     - 21.03
     - 21.77
     - 21.9
   * - power_down_current
     - <= 2 uA
     - 0.2353
     - 0.02954
     - 0.02954
     - 0.2821
     - 0.2821
   * - iip3
     - >= -12 dBm
     - -8.26
     - -9.62
     - -8.586
     - -9.686
     - -8.852
   * - stability_k
     - >= 1
     - 3.849
     - 3.302
     - 6.216
     - 1.761
     - 3.535
   * - stability_b
     - >= 0
     - 0.0087
     - 0.007
     - 0.0091
     - 0.0099
     - 0.0128
   * - vce_max
     - <= 1.5 V
     - 1.33 (-40 C)
     - 1.314 (-40 C)
     - 1.314 (-40 C)
     - 1.49 (-40 C)
     - 1.49 (-40 C)
   * - startup_stage1
     - >= 2.4 and <= 3.6 mA
     - 3.074 (85 C)
     - 3.035 (85 C)
     - 3.035 (85 C)
     - 3.125 (85 C)
     - 3.125 (85 C)
   * - startup_stage2
     - >= 3.6 and <= 5.4 mA
     - 3.915 (-40 C)
     - 4.038 (-40 C)
     - 4.038 (-40 C)
     - 3.998 (-40 C)
     - 3.998 (-40 C)
   * - function
     - >= 12 dB
     - 14.61
     - 15.93
     - 13.57
     - 18.07
     - 16.07
   * - model_agreement
     - <= 0.7 dB
     - 0.002708
     - 0.002757
     - 0.002063
     - 0.003089
     - 0.004218
   * - gain_flatness (stretch)
     - <= 1.5 dB
     - 1.375
     - 1.09
     - 1.267
     - 1.499
     - 1.695 missed (stretch)
   * - wake_up_before_edge
     - <= 100 ns
     - 18.77
     - 21.84
     - 21.02
     - 21.77
     - 21.9
   * - wake_settled_before_edge
     - <= 0.1 dB
     - 1.668e-05
     - 8.995e-05
     - 0.0001182
     - 0.002466
     - 0.004399
   * - wake_overshoot_before_edge
     - <= 1 dB
     - 0.31
     - 0.1781
     - 0.2993
     - 0.2802
     - 0.5233
   * - function_before_edge
     - >= 12 dB
     - 14.61
     - 15.93
     - 13.57
     - 18.07
     - 16.07
   * - supply_step
     - <= 1 dB
     - 0.8197
     - 0.9437
     - 0.8706
     - 0.7196
     - 0.6517
   * - supply_step_low
     - <= 1 dB
     - 1.149 missed
     - 1.418 missed
     - 1.113 missed
     - 1.192 missed
     - 0.9636
   * - noise_figure_low
     - <= 10 dB
     - 8.632
     - 7.862
     - 9.943
     - 5.922
     - 8.011
   * - vbe_reverse_max
     - <= 0.5 V
     - 0.3236 (-40 C)
     - 0.3105 (85 C)
     - 0.3105 (85 C)
     - 0.4075 (-40 C)
     - 0.4075 (-40 C)
   * - wake_settled
     - <= 0.1 dB
     - 3.019e-06
     - 0.0001221
     - 0.000151
     - 0.002203
     - 0.003783
   * - wake_overshoot
     - <= 1 dB
     - 0.3005
     - 0.1787
     - 0.2944
     - 0.2703
     - 0.4883
   * - loop_phase_margin
     - >= 60 deg
     - 90.59
     - 89.26
     - 93.23
     - 86.4
     - 89.18
   * - loop_phase_margin_boost
     - >= 60 deg
     - 77.13
     - 85.19
     - 86.33
     - 76.36
     - 74.67
   * - tone_iip3
     - >= -12 dBm
     - -7.942
     - -8.595
     - -8.101
     - -9.4
     - -8.929
   * - two_tone_iip3
     - >= -11 dBm
     - -8.161
     - -9.821
     - -8.6
     - -9.956
     - -8.807
   * - model_iip3_agreement
     - <= 0.5 dB
     - 0.09935
     - 0.2012
     - 0.01456
     - 0.2704
     - 0.04587

Missed: gain_flatness at fast_wcs_rc_hot, supply_step_low at fast_hot_low, supply_step_low at slow_bcs_rc_cold, supply_step_low at slow_bcs_rc_hot, supply_step_low at fast_wcs_rc_cold.
Left out, being rows of other corners only: function_typical, noise_figure_typical.

The sp bench was then run with the ten fixed-seed samples at each crossing,
``signoff sim signoff/extra/crossings.toml sp --corner
fast_hot_low,slow_bcs_rc_cold,slow_bcs_rc_hot,fast_wcs_rc_cold,fast_wcs_rc_hot
--samples 10``, outside CI, on the same circuit. The table gives the lowest
S21 across 12 to 24 GHz without mismatch and the least and greatest over the
samples.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Without mismatch
     - Least over ten samples
     - Greatest over ten samples
   * - fast_hot_low
     - 13.34 dB
     - 12.90 dB
     - 13.94 dB
   * - slow_bcs_rc_cold
     - 15.02 dB
     - 14.68 dB
     - 15.34 dB
   * - slow_bcs_rc_hot
     - 12.35 dB
     - 11.99 dB (sample 6)
     - 12.76 dB
   * - fast_wcs_rc_cold
     - 17.12 dB
     - 16.77 dB
     - 17.53 dB
   * - fast_wcs_rc_hot
     - 14.58 dB
     - 14.16 dB
     - 15.14 dB

One sample of slow_bcs_rc_hot falls under 12 dB, by 0.01 dB. It stands in
signoff/pending (gain_at_crossings_over_mismatch) after the three attempts
of design failures 11.8 (finding B6).

8 Findings on the low-gain mode
===============================

The plan's low-gain mode was reviewed by hand before it was built (G1 to G4),
and building it raised the findings L1 to L11. Each is listed in the form of
section 1. The run here is the CI run at c0c12ea (README section 2), with
every drawn block extracted (the core and bias redrawn, the gain switch
drawn) and core_diff from its netlist; README section 7 tabulates its
figures. Runs named as schematic are ``signoff sim`` in scratch copies.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - G1
     - casc_lo switched from casc would dip casc, cb1 and cb2 by about
       0.29 V for about 12 ns at each change, lifting Q2 and Q4 over 1.5 V
       at fast and jumping the output stage's bias while receiving.
     - serious
     - casc_lo has its own source in circuit/gain_switch.sp, a copy of the
       generator's PMOS gate into a replica diode, on in low gain only; it
       never touches casc. casc and cb2 move 13 to 16 mV through both
       changes (README section 7).
     - mode_change (row mode_change_bias_move) at every corner;
       signoff/gain_switch.toml prints casc_move.
   * - G2
     - One to three steering devices cannot make the 8 dB step.
     - serious
     - Six npn13G2 of Nx = 6 behind a 1 kohm base feed, with the copy at
       1.08 times the generator's current (findings L3, L11). With devices
       of Nx = 10 and the copy at the full current the step was 10.7 to
       11.6 dB and the low-gain S21 0.3 dB at slow. The off devices cost the
       high-gain rows (README section 7).
     - sp_low (rows gain_step, gain_low) and sp, nf at every corner.
   * - G3
     - The division is exponential in the base difference, so a drop in
       casc_lo's driver or a supply step that lifts cb1 but not casc_lo
       moves the step.
     - serious
     - The steering devices' base network has Q2's 1.6 and 0.4 pF split to
       s1 and vss behind 1 kohm, which filters the copy's current step on
       casc_lo (design failures 11.10). The supply step in low gain still
       moves the gain by more than 1 dB at fast, because half_buf lags and
       then overshoots half through the follower; five recorded attempts
       (design failures 12.2, 12.10, 11.10), so the row stands open in
       signoff/pending. Over ten samples the step
       spans 6.80 to 10.60 dB at tt (finding L5).
     - supply_step in low gain (row supply_step_low) at every corner;
       sp_low with ten samples (row gain_step_mismatch).
   * - G4
     - No off level fitted the ports, and a microamp divider would leave the
       steering devices about 1 V reverse at every enable.
     - serious
     - The bias block brings half out. In high gain casc_lo is held at half
       through a transmission gate and 24 kohm, interlocked
       break-before-make with the copy (gaps of 1.5 to 4.4 ns in
       signoff/gain_switch.toml's bench). The reverse base-emitter voltage
       of every HBT is a row, met at 0.37 V at worst (finding L7).
     - stress (rows vce_max, vbe_reverse_max) in both modes, through
       enable and both changes.
   * - L1
     - The plan returns the copy's replica to half, whose 690 ohm would turn
       its 150 uA into about 100 mV on half and on casc.
     - serious
     - The replica returns into half_buf, a one-stage follower of half
       inside the gain switch, which draws no current from half (design
       failures 12.1, 12.2).
     - mode_change (row mode_change_bias_move); signoff/gain_switch.toml.
   * - L2
     - At enable the steering devices' bases are lifted through 1.6 pF to
       s1 and held only by 24 kohm, while Q1 is still off, so m1 is pulled up
       with them: Q1 reached 1.55 V at fast in the differential wake bench.
     - serious
     - A stronger hold would put more of casc_lo's charge into half at the
       change to high gain (finding G1), so a 1 pF, 40 kohm high-pass of
       vdda turns on a 20 um NMOS from casc_lo to half for about 20 ns after
       each fast ramp (design failures 12.9). Q1 peaks at 1.25 V in the
       differential wake bench at fast on the schematic; in the CI run at
       1be41f3 it peaks at 1.27 V there, and the row reads 1.49 V, set by
       Q2.
     - wake of signoff/bigbandlna_diff.toml (row vce_max_wake) and stress
       of signoff/bigbandlna.toml (row vce_max) at every corner.
   * - L3
     - With the copy at the generator's current the low-gain S21 was 0.3 dB
       at 12 GHz at slow, where the step is largest, against 2 dB.
     - serious
     - The copy's current sets casc_lo against casc by kT/q times its log,
       so the ratio holds over temperature (design failures 12.3). With
       steering devices of Nx = 6 and 1 kohm base feed the copy and the
       follower's tail run at 1.08 times and a third of that.
     - sp_low (rows gain_step, gain_low) at every corner.
   * - L4
     - Low-gain IIP3 is set by the input stage in both modes, about
       -9.4 dBm at tt, where the plan expected the output stage to set it.
     - serious
     - Open after four recorded attempts (design failures 12.4, 12.6): the
       margins of the high-gain rows allow about -8 dBm, and -5 dBm needs
       degeneration switched in with the steering devices. It stands in
       signoff/pending at -9.33 dBm at tt and -10.49 dBm at slow_cold.
     - two_tone in low gain (row two_tone_iip3_low).
   * - L5
     - The follower's pair and the replica against the bias block's XQr
       put a random offset of about 6 mV sigma on casc_lo, about 1.2 dB
       of step.
     - minor
     - Printed; the rows judge the corners without mismatch.
     - sp_low with ten samples (row gain_step_mismatch).
   * - L6
     - The steering devices' off capacitance and their 45 fF of m1 wiring
       cost the high-gain noise figure more than the plan's 0.2 dB.
     - serious
     - L_B of 390 pH instead of 420 pH moves the match up (finding L8), and
       steering devices of Nx = 6 halve the junction load (finding L11).
       Q2s was drawn as a block above the input with a 20 um riser on m1,
       because a row beside Q2 would have moved every part right of the
       input stage; it also takes the lower part of the corner kept for
       L_C1, whose fit is not checked, since the coils are not drawn.
     - nf and sp at every corner.
   * - L7
     - The reverse base-emitter row covers every HBT, and the bias block's
       devices exceeded it: the helper's reverse diode XQd2r stood 0.86 to
       0.99 V reverse in operation by design, the helper 0.64 to 0.77 V
       when en fell during boost, and XQd3 up to 0.66 V when vdda fell.
     - serious
     - XQd2r is a collector diode with base and emitter on the helper's
       collector, the iref clamp goes to bline instead of vss, and 40 kohm
       returns pgate to cmc. A clamp of pgate to vss was tried and left out,
       because it charged casc_lo for the next enable and lifted Q1 to
       1.55 V (design failures 12.8). The row reads 0.37 V at worst
       (the gain switch's replica XQr at fast, -40 C); bias_pair takes the same
       collector diode and clamp.
     - stress (row vbe_reverse_max) at every corner at -40 and 85 C;
       signoff/bias.toml.
   * - L8
     - The low-gain noise figure read 10.10 dB at slow against 10 dB: it
       peaks at 24 GHz, where the partition noise of Q2's share of the
       stage current carries about 40 % of the output noise.
     - serious
     - A smaller L_B (design failures 12.5), now L_B 390 pH, L_E1 75 pH,
       L_E2 190 pH and L_C2 610 pH with R_L1 285 ohm and R_L2 355 ohm
       (design failures 11.10), with the two-tone IIP3 at slow_cold and the
       flatness held as rows: 9.44 dB at slow.
     - nf in low gain (row noise_figure_low), sp and model at every corner.
   * - L9
     - With the low-gain benches the CI run took 1895 s on this 8-core
       machine, over its 30 minutes; and the differential configuration,
       run at a lower priority beside the loaded single-ended one, hit the
       30-minute time-out of its wake and power-down runs when other
       simulations shared the machine.
     - serious
     - The transient benches of the single-ended version and pd_diff use
       KLU (a tenth to a fifth faster, with the same figures), except
       supply_step, whose operating point failed with it at slow_cold in
       low gain, and wake_diff, whose operating point failed at fast; the
       power-down benches average 40 clock cycles from 0.2 to 0.4 us
       (within 1 % of the 100 cycles from 0.5 to 1 us at three corners);
       the rows on the longest transients come first in each
       configuration, because signoff starts the runs in row order; and the
       tests run beside the sign-off. The CI run at b094f1e took
       28 min 51 s; after it the coil fault was aimed at the one-tone bench
       instead of the model bench, which took about 100 s at the end of
       that run, and the CI run at 331e820 took 28 min 15 s and the
       one at c0c12ea 22 min 19 s. Every configuration runs at one
       priority, so no run waits for cores into its wall-clock time-out,
       and the differential wake's time-out is an hour: with two busy
       loops beside .ci/run, 543a768 failed on those wake runs and
       aedb03a passed; alone, aedb03a took 27 min 49 s.
     - .ci/run on a fresh clone with an empty HOME, also with two busy
       loops beside it.
   * - L10
     - The gain step over the ten mismatch samples at tt spans 6.80 to
       10.60 dB, and four samples fall under the 8 dB of the corners'
       row. Before the enable kick and the bias block's clamps it spanned
       7.37 to 10.00 dB with four under 8 dB; the draws change with the
       device list, so the two sets are not compared sample by sample.
     - minor
     - Printed; the step's spread comes from the offset of casc_lo against
       casc (finding L5), which the follower's pair and the replica set. A
       trim or a larger replica would narrow it; none is made.
     - sp_low with ten samples (row gain_step_mismatch).
   * - L11
     - At slow_bcs_rc_hot the noise figure read 5.06 dB and S21 11.93 dB;
       the steering devices' junctions at m1 shunt Q2's noise.
     - serious
     - Nx = 6 and retuned coils (design failures 11.10): 4.74 and
       12.35 dB.
     - make crossings (rows gain and noise_figure at slow_bcs_rc_hot).
