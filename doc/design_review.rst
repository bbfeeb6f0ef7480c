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
     - Fast is taken as the IIP3 corner, and the model's fit levels stay
       10 dB below input P1dB.
     - model (row iip3), not built yet.
   * - M2
     - Eight cycles at 200 MHz are 40 ns, not 50 ns.
     - minor
     - Boost lasts 50 to 55 ns including the synchronizer.
     - timer bench, wake.
   * - M3
     - A transient's final value can hide a slow tail.
     - minor
     - The wake bench prints how far the mean gain from 300 to 350 ns lies
       from the settled gain, and its settled gain was compared with S21 at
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

The wake bench's settled transient gain at 18 GHz was compared by hand with
S21 at 18 GHz from the Touchstone file of the sp bench of the same
``signoff run``: 17.405 against 17.451 dB at tt, 16.321 against 16.368 dB at
slow and 18.349 against 18.393 dB at fast. The wake bench's own drift_db row
holds the slow-tail check of finding M3.
