# bigbandlna

bigbandlna is a 12 to 24 GHz low-noise amplifier IP for the receive path of a
time-division radio on IHP SG13G2. Two cascode stages of npn13G2 HBTs, each
with shunt resistive feedback and an inductive emitter coil, amplify a 50 ohm
antenna signal into a mixer input of 50 ohm in parallel with 50 fF. The stages
are stagger-tuned: the input stage's collector coil peaks near the top of the
band and the output stage's near the bottom, so the two responses add to a
flat gain across the octave.

The amplifier is switched off between receive slots. An sg13_hv PMOS header
feeds the stages and the bias from a switched supply (vdda), which is clamped
to vss in power-down. A beta-helper mirror, fed by the receiver's 150 uA
reference, biases both stages through RC noise filters that sit outside its
loop. When en rises, a booster shorts the filter resistors and precharges the
cascode bases for 50 to 55 ns, timed by a small SystemVerilog counter on the
1.2 V domain and driven through an sg13_hv level shifter.

## 1 Block diagram

The diagram shows the signal path on the lower line and the control path above
it. Every coil is a lumped model with a Q of 15 at 18 GHz and sits outside the
core.

```
 en (1.2 V) ─┬──────────────────► level_shifter ─ en_hv ─► power_switch ─ vdda ─┐
             └► booster_timer ─ boost ─► sg13g2_buf_2 ─► level_shifter ─► booster │
 clk (1.2 V) ─┘                                                     │            │
 iref ──────────────────────────────────────────────────────────► bias ◄─────────┘
                                                  filt1 │  filt2 │  casc
 rfin ─► L_B ─► ┌───────────────────── core ──────────────────────┐ ─► rfout
                │ Q1/Q2 cascode ─ Rf1 ─► C_c ─► Q3/Q4 cascode ─ Rf2 │   50 ohm || 50 fF
                └─────────────────────────────────────────────────┘
                  L_E1  L_C1                    L_E2  L_C2
```

The blocks are listed in the next table. Each is one hand-written SPICE
subcircuit, and the logic is SystemVerilog.

| Block | File | Contents |
|---|---|---|
| core | circuit/core.sp | Q1 to Q4 npn13G2, feedback, coupling and DC-block capacitors, base feed resistors, cascode-base and stage-supply decoupling |
| coil | circuit/coil.sp | inductor with the series resistance of Q = 15 at 18 GHz |
| bias | circuit/bias.sp | beta-helper mirror, twin resistors, noise filters, cascode-base generator, power-down clamp |
| booster | circuit/booster.sp | transmission gates across the filter resistors, switched precharge of casc |
| power_switch | circuit/power_switch.sp | sg13_hv PMOS header with a ramped gate, vdda clamp |
| level_shifter | circuit/level_shifter.sp | 1.2 V to 2.5 V latch, used for en and boost |
| booster_timer | rtl/booster_timer.sv | clock gate, two-flop release synchronizer, 8-cycle counter |
| top | circuit/bigbandlna.sp | the blocks, the kit's sg13g2_buf_2 and the five coils |

## 2 Results

The datasheet, doc/datasheet.md, gives every row of the specification with
its limit, its value at tt, its worst corner, its source and the corners it
was run at, the model's parameters by corner and the main curves. It is
written by `make datasheet` from the last sign-off run and names that run.
The table below summarises it. Each figure comes from the CI run, the
sign-off run of .ci/run on a fresh clone of c0c12ea (22 min 19 s on an
8-core machine), in which every configuration but one ended with SIGNOFF
PASS: signoff/bigbandlna.toml ended SIGNOFF OPEN (46 of 48 spec items passed, 4
faults caught), the two open rows being those of the low-gain mode in
signoff/pending (section 7), and signoff/bigbandlna_diff.toml (34 of 34
rows, its fault caught) and the configurations of the core, bias, booster,
power switch, level shifter and gain switch passed.

Every transistor figure is simulated with all six drawn blocks (core,
bias, booster, power switch, level shifters and gain switch) as drawn by
their scripts under layout/ and extracted by Magic with capacitance only;
the coils and the kit's standard cells run from their netlists. Section 5
gives each block's size and wiring capacitance, and doc/design_review.rst
section 7.2 compares the rows with the four blocks drawn before the gain
switch extracted and from their netlists. The corners are those of the
locked limits: tt (2.5 V, 27 C), slow (ss, worst-case passives and HBT,
2.375 V, 85 C), slow_cold (the same at -40 C) and fast (ff, best-case
passives and HBT, 2.625 V, -40 C).

| Row | Limit | tt | Worst, at | Source |
|---|---|---|---|---|
| Gain, lowest S21 from 12 to 24 GHz | at least 12 dB | 14.71 dB | 13.55 dB, slow | extracted |
| Gain over ten mismatch samples | at least 12 dB | | 14.34 dB, tt sample 6 | extracted |
| Noise figure, highest from 12 to 24 GHz | at most 5 dB | 3.26 dB | 4.48 dB, slow | extracted |
| Input match, highest S11 from 12 to 24 GHz | at most -6 dB | -10.93 dB | -9.39 dB, fast | extracted |
| Wake-up to within 1 dB of settled gain | at most 100 ns | 21.21 ns | 27.15 ns, slow_cold | extracted |
| Power-down current at 85 C | at most 2 uA | 0.069 uA | 0.282 uA, fast | extracted |
| Supply power | at most 40 mW | 21.64 mW | tt only | extracted |
| IIP3 at 18 GHz, two tones on the model | at least -12 dBm | -9.23 dBm | -10.50 dBm, slow_cold | model |
| Model gain against S21 at 18 GHz | at most 0.7 dB | 0.003 dB | 0.005 dB, slow_cold | model against extracted |
| Stability, lowest K and B1 from 0.1 to 100 GHz | above 1 and 0 | 3.58, 0.0097 | 1.99, 0.0066, fast | extracted |
| Highest HBT collector-emitter voltage | at most 1.5 V | 1.40 V | 1.496 V, fast at -40 C | extracted |
| Stage currents after a 1 us supply ramp with en high | 2.4 to 3.6 mA, 3.6 to 5.4 mA | 3.04 to 3.07, 4.01 to 4.28 mA | 3.03 to 3.09, 3.94 to 4.34 mA | extracted |
| Settled gain of an 18 GHz tone after enable | at least 12 dB | 15.90 dB | 14.95 dB, slow | extracted |
| Timer bench failures | 0 | 0 | | RTL and model |
| Timer slack at slow and fast, 5 % derate | at least 0 ns | | 0.277 ns, 0.138 ns | routed timer |
| Timer routing violations | 0 | 0 | | routed timer |
| Noise figure at tt (stretch) | at most 4 dB | 3.26 dB | | extracted |
| Gain flatness (stretch) | at most 1.5 dB | 1.36 dB | 1.48 dB, slow_cold | extracted |

The IIP3 row is judged on the model, so the project holds the transistors
to it as well. The model bench runs two tones at 17.75 and 18.25 GHz on the
transistors at every corner, which its fit does not use, and two rows of the
project compare them. Their figures, in the next table, are from the CI run.

| Row | Limit | tt | slow | slow_cold | fast | Source |
|---|---|---|---|---|---|---|
| two_tone_iip3, two tones on the transistors | at least -11 dBm | -9.39 dBm | -9.45 dBm | -10.83 dBm | -9.05 dBm | extracted |
| iip3, two tones on the model | at least -12 dBm | -9.23 dBm | -9.33 dBm | -10.50 dBm | -8.83 dBm | model |
| model_iip3_agreement | at most 0.5 dB | 0.16 dB | 0.13 dB | 0.34 dB | 0.21 dB | model against extracted |
| tone_iip3, one tone on the transistors | at least -12 dBm | -8.80 dBm | -9.14 dBm | -9.67 dBm | -8.30 dBm | extracted |

The rows added with them hold the margins a design review looks at next,
each at every corner in CI.

| Row | Limit | tt | Worst, at | Source |
|---|---|---|---|---|
| supply_step, gain move after 50 mV vdd steps while receiving | at most 1 dB | 0.80 dB | 0.89 dB, fast | extracted |
| wake_overshoot, gain above settled after entering the 1 dB band | at most 1 dB | 0.28 dB | 0.32 dB, slow (en before a clk edge) | extracted |

The wake rows assume the reference that the wake deck models: 150 uA
rising over 2 ns, with 0.2 pF from iref to vdd. A reference that steps in
1 ns takes the wake overshoot at fast over 1 dB; the wake-up stays within
its limit.

The project's other rows are the stagger peaks (23.17 GHz and 11.09 GHz at
tt, within 20 to 28 and 10 to 15 GHz at every corner, the output stage's
peak at 10.47 GHz at fast), the bias loop's phase margin (75.8 degrees at
least, boost high at fast), the settled gain drift, the clock gate's enable
margins on the routed timer (1.61 ns before clk falls and 0.31 ns after it
rises, the worse of slow and fast) and, in signoff/core.toml, S21 of the
core alone (16.41 dB at slow). The datasheet lists them with the others.

The five crossings of the specification's ranges were run on the circuit
of the CI run (`make crossings` at cc75499 with every drawn block extracted,
doc/design_review.rst section 7.3), outside CI. Every binding row held at
each; the least gain was 12.35 dB and the highest noise figure 4.74 dB,
both at slow_bcs_rc_hot, the least two-tone IIP3 -9.96 dBm (fast_wcs_rc_cold) and the
highest collector-emitter voltage 1.490 V (fast_wcs_rc at -40 C). The
low-gain supply step misses at four crossings, as at the corners
(section 7), and the flatness, a stretch row, reads 1.70 dB at
fast_wcs_rc_hot; both stand in signoff/pending. Over ten mismatch samples
at each crossing the lowest S21 was 11.99 dB in one sample at
slow_bcs_rc_hot, which stands open in signoff/pending.

The wake-up does not depend on where en falls in the clock period. `make
wake-phases` on the circuit of 75679ca, with only the core drawn, ran the wake bench with en at
eight phases from 0.2 to 4.8 ns after a clk edge, at slow_cold and fast
(doc/records/wake_phases.csv): every run completed, with wake-up between
29.71 and 29.72 ns at slow_cold and between 20.85 and 20.86 ns at fast, and
an overshoot of at most 0.35 dB.

signoff prints the amplifier's rows as met "on the schematic" although each
run simulates the extracted blocks, which each run's cells.spice names; this
stands as a tool row in signoff/pending, and the datasheet takes the source
from cells.spice. The noise figure is an estimate from .noise with a
noiseless 50 ohm source and load, referred to 290 K.

## 3 Behavioural model

model/bigbandlna.va is compiled by OpenVAF. Its input is a noiseless 50 ohm
resistor with a noise voltage in series, sized for the noise figure with a
290 K source. Its output is a Thevenin source behind 50 ohm of

    state * (a1 v + a3 v^3 + a3_quadrature * 3 v^2 u
             + (a_envelope v + a_envelope_quadrature u) p
             + (a_drift v + a_drift_quadrature u) q)

where v is the input voltage with its noise, u = (dv/dt) / (2 pi f_carrier)
is v turned by 90 degrees near f_carrier, and p and q are v^2 through
first-order low-passes of tau_envelope and tau_drift, each held on an
internal node through ddt. The quadrature cubic turns the third-order
product by 90 degrees (AM-PM). The envelope terms follow the tone's mean
square and a two-tone beat, and leave the carrier's second harmonic out.
The fast term (tau_envelope near 0.3 ns) stands for the droop of the stage
supplies behind their 46 and 63 ohm resistors and compresses, the slow one
(tau_drift of 2.5 to 6 ns) for the rectified base current, which relaxes
the compression. All of these terms are zero for small signals, so the
gain, S21 and noise figure are those of a1 and nf_db alone.

The state is a first-order variable, settled through ddt towards 1 when en
is high and 0 when it is low, with tau_boost while boost is high and
tau_settle after it. Smooth tanh steps of en and boost at 0.6 V set the
target and the time constant, so the model has no events.

The model bench, model/bench.py, fits the parameters at each corner on the
transistors and then simulates the compiled model. The parameters and their
sources are listed below.

| Parameter | Fitted from |
|---|---|
| a1 | the single-tone bench at -42, -37 and -32 dBm, read from 1 to 2 ns and divided by the output's division into 50 ohm in parallel with 50 fF |
| a3 | the same fit, less the in-phase parts of both envelope terms that have settled from 1 to 2 ns |
| a3_quadrature | a1 times the imaginary part of b3 / b1 in the complex fit gain = b1 + (3/4) b3 v^2 of the same three tones, less the settled quadrature parts |
| a_envelope, a_envelope_quadrature, tau_envelope, a_drift, a_drift_quadrature, tau_drift | benches/tone_step.sp: an 18 GHz tone stepped from -42 to -32 dBm at 2 ns, its complex gain cycle by cycle over that of the same step 30 dB lower, fitted from 0.25 to 6 ns after the step with c0 + c1 (1 - exp(-t / tau_envelope)) + c2 (1 - exp(-t / tau_drift)), complex c and the taus from grids of 0.05 to 2 ns and 2 to 200 ns; real and imaginary parts give the in-phase and quadrature coefficients |
| f_carrier | the fit frequency |
| nf_db | .noise at 18 GHz (the nf bench) |
| tau_boost | the time from en until the product of both stage currents, each over its settled value, first reaches 1 - 1/e |
| tau_settle | the time from that product's largest error after boost to its last crossing of 1/e of it (benches/settle.sp, timer co-simulated) |

The model bench also runs benches/two_tone.sp on the transistors (two
-35 dBm tones at 17.75 and 18.25 GHz, read from 1 to 5 ns), which fits
nothing. The compiled model then gives model.iip3_dbm from the same two
tones, model.iip3_gap_db against the transistors' model.two_tone_iip3_dbm,
its S21 at 18 GHz against the transistors' S21 at 18 GHz from the separate
.sp run (which the fit does not use), its noise figure and its wake-up time.

The single-tone, step and two-tone benches integrate with the trapezoidal
rule. The project's gear integration damps the carrier by an amount that
follows the time step, which the envelope moves, and at 40 points a cycle
it read the transistors' two-tone IIP3 0.45 dB high at tt and 0.68 dB high
at fast (model bench at b7cd71b against 9770e82), and a third of the single
tone's AM-PM was lost. Runs at a quarter
of the step or less agreed with the trapezoidal ones within 0.03 dB.

The next table gives the model's figures at each corner from the model
bench of the CI run (model fitted on the extracted core). The model reads
0.20 to 0.38 dB above two tones on the transistors.

| Figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| two tones on the transistors, dBm | -8.97 | -9.12 | -10.38 | -8.59 |
| two tones on the model, dBm | -8.76 | -8.89 | -10.00 | -8.37 |
| gap, dB | 0.20 | 0.23 | 0.38 | 0.23 |
| single-tone IIP3 on the transistors, dBm | -8.42 | -8.76 | -9.28 | -7.95 |
| a1, V/V | 12.40 | 11.25 | 14.58 | 13.38 |
| a3, 1/V^2 | -837 | -813 | -1296 | -763 |
| a3 of the single-tone fit, 1/V^2 | -1149 | -1128 | -1649 | -1112 |
| a3_quadrature, 1/V^2 | -473 | -503 | -905 | -309 |
| a_envelope, 1/V^2 | -643 | -636 | -736 | -748 |
| a_envelope_quadrature, 1/V^2 | -342 | -398 | -631 | -250 |
| tau_envelope, ns | 0.29 | 0.42 | 0.35 | 0.18 |
| a_drift, 1/V^2 | 541 | 318 | 566 | 789 |
| a_drift_quadrature, 1/V^2 | 152 | 154 | 254 | 36 |
| tau_drift, ns | 3.99 | 2.52 | 3.56 | 4.48 |
| model gain against S21, dB | 0.002 | 0.002 | 0.003 | 0.000 |

A single envelope term fitted to the step's magnitude alone ran its tau to
the end of the grid (100 ns) at slow and slow_cold, because the fast
compression and the slow relaxation cancel in the magnitude from 0.25 to
2 ns (model bench at b7cd71b). The step's phase and the two time constants
separate them. On the model and benches of 9770e82 the two-tone IIP3 of the
transistors at tt moved with the tone spacing (-9.53, -9.18 and -7.93 dBm at
0.125, 0.5 and 1 GHz, gear at a quarter step), so the 0.5 GHz beat sits on
the fast term's roll-off.

The parameters by corner are also in the datasheet. The model's wake-up in
the CI run (42.1 ns at tt, 42.1 to 55.0 ns over the corners, against 20.9
to 29.95 ns on the transistors) is an estimate, because the stage currents
start late and dip after boost, which one state does not follow. The
wake-up row is judged on the transistors.

`make model-records` refits the model at 12, 15, 21 and 24 GHz at every
corner and writes doc/records/model_iip3_band.csv and, from the 18 GHz cards,
the model's compression (doc/records/model_compression.csv). In the records
run (`make model-records` at 263f6ad, the circuit of the CI run) the
model's IIP3 across the band lay between -12.68 dBm (slow_cold, 24 GHz) and
-8.20 dBm (slow, 15 GHz), its input P1dB at 18 GHz between -18.76 dBm
(slow_cold) and -17.55 dBm (fast), and its gain agreed with S21 within
0.07 dB across the band. The input P1dB is that of the fitted model; no
transistor run of compression is recorded.

The model also follows the transistors' two tones away from 18 GHz, where
no row applies. The next table gives, from the same run, the transistors'
two-tone IIP3 and the model's distance from it, largest over the four
corners. At slow_cold the transistors read under -12 dBm at 21 and 24 GHz.

| Frequency | Two tones on the transistors, dBm | Largest gap, dB, at |
|---|---|---|
| 12 GHz | -12.27 to -9.13 | 0.41, tt (model lower) |
| 15 GHz | -9.07 to -7.74 | 0.54, tt (model lower) |
| 18 GHz | -10.38 to -8.59 | 0.38, slow_cold (model higher) |
| 21 GHz | -12.04 to -9.97 | 0.46, slow_cold (model higher) |
| 24 GHz | -12.92 to -10.19 | 0.38, fast (model higher) |

## 4 Timer

rtl/booster_timer.sv counts eight cycles of the 200 MHz clock after a
two-flop release synchroniser, so boost lasts 50 to 55 ns, and clears
asynchronously when en falls. Its clock is gated by an OR cell held high
while boost is low. The timer bench (`make timer-test`) runs the Icarus
testbench with its reset test, then co-simulates the timer, through d_cosim
and Verilator, with the compiled model at its typical parameters and a
-40 dBm 18 GHz tone. It checks the boost length at both en phases, the
model's gain within 1 dB by 100 ns, en dropped during boost, short en-low
pulses and a stopped clock, and counts each miss.

Hold en low until vdd and vddl have settled. The timer is cleared only
while en is low, and with en high through a supply ramp of tens of
nanoseconds an HBT exceeds 1.5 V at fast. Every rise of en from power-down
carries the timer's pulse.

flow/timer.sh runs the stock OpenROAD flow (platform ihp-sg13g2) on the
timer at the slow and fast corners with a 5 % derate, then times the routed
block at each corner alone. OpenSTA breaks the loop from done through the
clock gate to done's clock pin at the boost gate, so it does not time the
gate's enable. flow/sta.tcl therefore sums the routed arcs from done to the
gate itself and prints both margins. The flow's GDS stays under build/.

## 5 Layout

Every analog block of the single-ended amplifier but the coils is drawn by a
short klayout.db script under layout/ from the kit's PCells, with the
shapes, cuts and pins that the scripts share in layout/draw.py. Each block
has its own configuration of kind analog (signoff/BLOCK.toml): no DRC error
in the kit's KLayout deck, an LVS match by Magic and Netgen, a
capacitance-only extraction and one row on the block alone. The table gives
each block's size and the wiring capacitance of its extraction, and its row,
from the block's own `signoff run` in the CI run at c0c12ea (the core with
the steering cascode of Nx = 6); before the low-gain mode the core had 471.4 fF of
wiring and 16.39 dB at slow in the CI run at aba6b9b.

| Block | Size | Wiring | Row | Figure |
|---|---|---|---|---|
| core | 298.4 x 230.5 um | 566.0 fF | S21 at 18 GHz with its coils, at least 12 dB at slow | 16.41 dB |
| bias | 202.1 x 175.6 um | 600.7 fF | reference and helper loop's phase margin, stage devices as npn loads, at least 60 deg at tt | 90.7 deg at worst (92.0 at tt) |
| booster | 90.9 x 27.6 um | 125.1 fF | casc from the precharge alone against the generator, at most 30 mV at tt | 1.5 mV |
| power_switch | 110.5 x 38.3 um | 948.2 fF | header drop at 14.5 mA, at most 60 mV at slow, bars' resistance extracted | 58.9 mV |
| level_shifter | 13.5 x 14.4 um | 15.8 fF | delay into the boost shifter's load, at most 2 ns at slow_cold (1.08 V vddl) | 1.38 ns (1.75 ns at slow) |
| gain_switch | 385.7 x 72.7 um | 642.4 fF | gain_lo rising to casc_lo within 5 mV of its low-gain level, at most 40 ns | 39.6 ns at slow (30.3 ns at tt) |

In the core the parallel HBTs of each stage sit side by side with their
cascodes directly above, the collectors run on Metal3 strips to the coil
ports, and the stage supply capacitors fill the middle over a continuous vss
sheet. In the bias the reference sits beside the generator's copy in one
orientation with end dummies, the twin and the copy's base resistors
alternate segment by segment, and the generator's PMOS pair is
interdigitated. The booster's precharge PMOS pair sits side by side, the
level shifter's latch is mirrored about its centre with the kit's
sg13g2_inv_1 placed as the kit's cell, and the power switch's source and
drain bars are sized for the differential version's 15 mA at the kit's
current-density limit. Magic writes each MOS finger as a device of its own,
so `make extract` merges the parallel fingers of each array
(layout/merge_fingers.py) before the amplifier simulates them. The plot
below, made by layout/plot_layout.py from the GDS files, shows the blocks
at one scale.

![Layout of the drawn blocks](doc/layout.png)

The differential version's core, its pair bias and its pair booster are
not drawn yet; they run from their netlists, with the core's wire loads
estimated from the single-ended core's extraction.

## 6 Differential version

bigbandlna_diff drives a balanced mixer input from the same single-ended
50 ohm antenna port. Its input stage, bias, booster, power switch, level
shifters and timer are those of the single-ended amplifier, and only the
output stage changes: it becomes an active balun. Q3p/Q4p is driven from the
input stage through C_c, like the single-ended output stage, and Q3n/Q4n has
its base held at AC ground by a 2 pF cap_cmim capacitor. Their emitters meet
through their own 185 pH coils at a tail node, which returns to vss through
the 1.3 nH coil L_T, so the n side takes the p side's emitter current in
antiphase. Each side carries 4.5 mA in three npn13G2 of Nx = 10 and three
cascodes, has its own collector coil, de-Q and feedback resistors and DC
block, and returns through its own 63 ohm supply resistor to the shared s2.
Each output drives 50 ohm in parallel with 50 fF, 100 ohm differential.

```
 en (1.2 V) ─┬──────────────────► level_shifter ─ en_hv ─► power_switch ─ vdda ─┐
             └► booster_timer ─ boost ─► sg13g2_buf_2 ─► level_shifter ─► booster, booster_pair
 iref ──────────────────────────────────────► bias ─ pgate ─► bias_pair ◄───────┘
                                     filt1 │  casc │            filtp │
 rfin ─► L_B ─► ┌────────────────────────── core_diff ───────────────────────┐ ─► rfoutp
                │ Q1/Q2 cascode ─ Rf1 ─► C_c ─► Q3p/Q4p ─┬─ tail ─┬─ Q3n/Q4n │ ─► rfoutn
                └─────────────────────────────────────────────────────────────┘
                  L_E1  L_C1              L_E2p  L_C2p   L_T   L_E2n  L_C2n
```

The tail coil's DC resistance (9.8 ohm at Q = 15) carries both sides'
current, about 90 mV that no copy of the single-ended reference sees, so the
pair has its own reference leg, helper, twin and noise filter in
circuit/bias_pair.sp, with an emitter resistor of 30 x (R_LE2 + 2 R_LT),
630 ohm of rppd, whose temperature coefficient is near zero like the coils'
resistance. Its current (147 uA at tt, 135 to 154 uA over the corners, at
the operating point of the CI run's sp decks) comes from a third PMOS on the cascode-base
generator's gate (pgate, now a port of the bias block), and its
dominant-pole capacitor returns to vdda, so the vdda ramp starts the pair's
helper before the copy current arrives. circuit/booster_pair.sp shorts the
pair's filter resistor and its twin at 1 : 1/60 during boost, so the boosted
and settled operating points are the same. Q3p's base-collector capacitance
feeds the driven side alone, which would put S21 up to 2 dB above S31 near
24 GHz, so the tail is tuned near 13.5 GHz with an 85 fF capacitor and the
n side is loaded less (design failures 10.2). The differential top uses L_B
of 360 pH and collector coils of 1 and 1.1 nH.

The blocks and ports of the differential version are listed in the next
table.

| Block | File | Ports |
|---|---|---|
| core_diff | circuit/core_diff.sp | lb e1 c1 s1 e2p e2n tail c2p c2n s2 rfoutp rfoutn bias1 bias2 casc vdda vss |
| bias_pair | circuit/bias_pair.sp | vdda vss pgate en_hv_b blinep filtp twinp |
| booster_pair | circuit/booster_pair.sp | vss boost_hv boost_hv_b blinep filtp twinp |
| bias | circuit/bias.sp | vdda vss iref en_hv en_hv_b bline filt1 filt2 twin casc pgate |
| top | circuit/bigbandlna_diff.sp | rfin rfoutp rfoutn vdd vddl vss iref en boost |

signoff/bigbandlna_diff.toml judges the differential version at the four
corners of section 2, with its own project rows, because the locked rows are
the single-ended amplifier's. Mixed-mode figures take the single-ended input
against the 100 ohm differential output with the common mode terminated in
25 ohm (scikit-rf's conversion in measure/sparams.py). Every figure in the
next table is from the CI run of section 2 (c0c12ea), with the bias,
booster, power switch, level shifters and gain switch extracted and core_diff, bias_pair
and booster_pair simulated from their netlists, core_diff with estimated
wire loads taken from the drawn single-ended core's extraction.

| Row | Limit | tt | Worst, at |
|---|---|---|---|
| Differential gain S_ds21, lowest from 12 to 24 GHz | at least 12 dB | 13.62 dB | 12.36 dB, slow |
| S_ds21 over ten mismatch samples at tt | at least 12 dB | | 13.28 dB, sample 7 |
| Amplitude imbalance, 12 to 24 GHz | at most 1 dB | 0.35 dB | 0.49 dB, slow (0.77 dB, tt sample 4) |
| Phase imbalance, 12 to 24 GHz | at most 10 deg | 2.8 deg | 5.1 deg, slow |
| Noise figure to the differential output | at most 5 dB | 3.09 dB | 4.19 dB, slow |
| S11, 12 to 24 GHz | at most -6 dB | -10.23 dB | -7.41 dB, fast |
| K and B1 of the mixed-mode two-port, 0.1 to 100 GHz | above 1 and 0 | 3.58, 0.0037 | 2.10, 0.0029, fast |
| K and B1 of rfin to rfoutp, rfoutn loaded | above 1 and 0 | 4.58, 0.0119 | 2.86, 0.0085, fast |
| K and B1 of rfin to rfoutn, rfoutp loaded | above 1 and 0 | 20.9, 0.0133 | 13.5, 0.0095, fast |
| Two-tone IIP3 at 18 GHz on the differential output | at least -12 dBm | -4.81 dBm | -5.94 dBm, slow_cold |
| Wake-up, timer co-simulated | at most 100 ns | 25.6 ns | 35.2 ns, slow |
| Settled gain at 18 GHz after enable | at least 12 dB | 14.44 dB | 13.75 dB, slow |
| Power-down current at 85 C | at most 2 uA | 0.069 uA | 0.282 uA, fast |
| Supply power | at most 40 mW | 34.0 mW | tt only |
| Highest collector-emitter voltage, 1 us supply ramp with en high and wake | at most 1.5 V | 1.39 V | 1.49 V, fast (wake) |
| Input-stage current after a 1 us supply ramp with en high | 2.4 to 3.6 mA | 3.03 to 3.07 mA | 3.02 to 3.09 mA |
| Each balun side's current after a 1 us supply ramp with en high | 3.6 to 5.4 mA | 4.30 to 4.54 mA | 4.29 to 4.57 mA |
| Output match S22 and S33, 12 to 24 GHz | printed | -3.67, -1.88 dB | -2.90, -1.63 dB, slow |

The project's other rows hold the loop margins of both reference and helper
loops (the pair's with its booster on at least 63.3 degrees, at fast), the
wake-up overshoot (0.15 dB at most) and the settled transient gain against
the .ac gain (0.060 dB at most). The tail's impedance is 422 and 92 ohm at
12 and 24 GHz at tt, 551 and 83 ohm at slow, where the capacitor is largest.
Q3 keeps 0.93 V of collector-emitter voltage at tt and 0.85 V at slow, Q4
1.13 V and 0.96 V, and the extracted header drops 37 mV at tt and 52 mV at
slow. The imbalance at the band edges over the corners, the samples and
L_T of 1.15 and 1.45 nH is tabulated in doc/design_review.rst section 7.1;
1.3 nH gives the least worst-corner imbalance of the three.

The eight configurations run side by side at one priority. The CI run at
45035df took 25 min 27 s on an 8-core machine, on which .ci/run at 543a768,
with every configuration but the single-ended one at a lower priority, took
29 min 42 s and 29 min 50 s. The rows of
`signoff run signoff/bigbandlna_diff.toml` took 611 s of it and those of
signoff/bigbandlna.toml 1435 s, and its datasheet has the figures of the run
at c0c12ea (22 min 19 s on an earlier 8-core machine). The differential configuration runs only what its output
stage changes: sp with ten samples, nf, two tones, power, power-down,
start-up, loop and one 150 ns wake per corner.

The two-tone IIP3 on the differential output lies 4 to 5 dB above the
single-ended amplifier's two tones on the transistors, where the plan
expected it up to 1.3 dB below: each collector swings half the output, and
the products that the two sides share cancel in the differential output.
The n output is matched worse than the p output, because the balance trim
loads it less. The stress bench, the timer and the model stay with the
single-ended configuration, whose control path is the same.

## 7 Low-gain mode

A receive path near a strong transmitter needs less gain. Both versions take
a 1.2 V pin, gain_lo, that cuts the gain by steering most of the input
stage's signal current away from its load, while the input match, the stage
currents and the bias stay as they are. gain_lo reaches the block
gain_switch (circuit/gain_switch.sp) through a third level shifter, and it
may change while the amplifier receives.

Six npn13G2 of Nx = 6, the steering cascode Q2s, share the input stage's
node m1 with the cascode Q2 (two devices of Nx = 10) and return their
collectors to s1. Their bases have Q2's decoupling, 1.6 pF to s1 and 0.4 pF
to vss, behind 1 kohm, which filters casc_lo when vdd steps in low gain.
In high gain the gain switch holds casc_lo at half, which the bias block
brings out and which sits within a few mV of m1, through a transmission
gate and 24 kohm, so Q2s is off. In low gain a copy of the cascode-base
generator's PMOS at 1.08 times its current drives a replica diode, so
casc_lo sits a few mV over casc and the stage's current divides about 2.2
to 1 over temperature. The replica
returns into half_buf, a one-stage follower of half, because its current
through half's 690 ohm would lift half and casc. The copy and the hold are
interlocked break-before-make. At each fast vdda ramp a 1 pF, 40 kohm
high-pass of vdda turns on a 20 um NMOS from casc_lo to half for about
20 ns, because s1 lifts the steering bases through their 1.6 pF while Q1
is still off. The gain switch draws no current in high gain and about
0.25 mA in low gain (signoff/gain_switch.toml's bench at tt in the CI run).

| Pin | Level | Function |
|---|---|---|
| gain_lo | 1.2 V logic (vddl) | high for low gain; held low in every bench of the high-gain rows |

The low-gain rows are project rows of both configurations, each at every
corner unless named. The table gives them from the CI run at c0c12ea
(section 2), every drawn block extracted and the differential core from its
netlist. The datasheet gives both modes side by side with an S21 plot of
both.

| Row | Limit | tt | Worst, at | Met |
|---|---|---|---|---|
| Gain step at 18 GHz, high minus low | at least 8 dB | 8.42 dB | 8.11 dB, slow | yes |
| Gain step over ten mismatch samples | printed | | 6.80 to 10.60 dB | |
| Low-gain S21, lowest from 12 to 24 GHz | at least 2 dB | 5.44 dB | 4.62 dB, slow | yes |
| Low-gain S11 | at most -6 dB | -8.05 dB | -8.04 dB, slow | yes |
| Low-gain K and B1 | above 1 and 0 | 11.0, 0.0097 | 7.02, 0.0067, fast | yes |
| Low-gain two-tone IIP3 | at least -5 dBm | -9.33 dBm | -10.49 dBm, slow_cold | no |
| Low-gain noise figure | at most 10 dB | 7.97 dB | 9.44 dB, slow | yes |
| Mode change to within 1 dB of the new gain | at most 50 ns | 30.5 ns | 38.7 ns, slow | yes |
| casc and cb2 through the mode changes | at most 30 mV | 15.1 mV | 15.7 mV, fast | yes |
| Supply step in low gain | at most 1 dB | 1.14 dB | 1.66 dB, fast | no |
| Highest reverse base-emitter voltage, any HBT | at most 0.5 V | 0.35 V | 0.37 V, fast at -40 C | yes |
| Supply power in low gain | at most 40 mW | 22.28 mW | tt only | yes |
| Differential: gain step, S_ds21 | at least 8 dB | 8.41 dB | 8.22 dB, fast | yes |
| Differential: low-gain S_ds21 | at least 2 dB | 4.07 dB | 3.17 dB, slow | yes |
| Differential: low-gain S11 | at most -6 dB | -7.73 dB | -7.73 dB, tt | yes |
| Differential: collector-emitter voltage in the wake bench | at most 1.5 V | 1.39 V | 1.49 V, fast | yes |
| High gain: lowest S21 | at least 12 dB | 14.71 dB (14.71) | 13.55 dB, slow (13.59) | yes |
| High gain: noise figure | at most 5 dB | 3.26 dB (3.12) | 4.48 dB, slow (4.11) | yes |
| High gain: collector-emitter voltage | at most 1.5 V | 1.40 V (1.40) | 1.496 V, fast at -40 C (1.49) | yes |

The high-gain rows give in brackets the CI run at aba6b9b before the mode.
The steering devices' junctions load m1, and through them m1 shunts Q2's
own noise to ground at the top of the band, so they cost more noise figure
than the plan's 0.2 dB (doc/design_review.rst findings L6 and L11): 0.14
and 0.37 dB at tt and slow against the run before the mode. With
devices of Nx = 6, L_B from 420 to 390 pH, which moves the match up and
brings the noise figure at 24 GHz down in both modes, L_E1 from 80 to
75 pH, L_E2 from 185 to 190 pH for the high-gain two-tone IIP3 at
slow_cold, R_L1 of 285 ohm and R_L2 of 355 ohm (design failures 12.5 and
11.10), the high-gain rows hold at the four corners and the binding rows
at the five crossings (section 2).
`make sp GAIN=low` (and nf, tone, two_tone, supply_step and power with
GAIN=low) runs a bench in low gain with either VARIANT. The plot, from the
datasheet, gives S21 in both modes at every corner from the CI run.

![S21 in both gain modes](doc/sparams_modes.png)

Two rows of the low-gain mode are not met and stand in signoff/pending with
their attempts. The input stage sets the two-tone IIP3 in both modes, so it
stays near the high-gain figure instead of rising by the step; the margins
of the high-gain rows allow about -8 dBm, and -5 dBm needs degeneration
switched in with the steering devices (doc/design_review.rst finding L4,
design failures 12.4 and 12.6). The supply step in low gain moves the gain
by more than 1 dB, because half_buf follows half through the follower
rather than at once, and every capacitance on half_buf that met the row
slowed the gain switch's own settling past its 40 ns (design failures 12.2
and 12.10); the 1 kohm steering base feed filters the copy's share of the
step but leaves the row over 1 dB at fast (design failures 11.10).

## 8 Use

The benches are plain ngspice decks under benches/, run through signoff at one
corner by make. Set-up (the Python environment, the timer's co-simulation
library, its standard-cell netlist and the core's GDS) is done inside the
targets.

| Command | What it runs |
|---|---|
| `make sp CORNER=slow` | S-parameters, K and B1 from 0.1 to 100 GHz |
| `make sp CORNER=slow VARIANT=diff` | the differential version's three-port S-parameters, mixed-mode gain, imbalance, K and B1 |
| `make nf CORNER=fast` | noise figure from .noise, 12 to 24 GHz |
| `make wake TEMP=-40` | enable to settled gain, timer co-simulated |
| `make tone` | single-tone IIP3 fit at 18 GHz |
| `make model CORNER=slow` | the model's fit on the transistors, two tones on the transistors and the compiled model |
| `make stagger`, `stress`, `pd`, `power`, `startup`, `loop`, `supply_step` | the other benches |
| `make timer-test` | the timer's Icarus testbench and its co-simulation with the model |
| `make flow` | the timer's place and route and its timing, in build/flow |
| `make layout`, `extract`, `plot` | every drawn block's GDS, its extraction with merged fingers, and the layout plots |
| `make drc`, `lvs`, `pex` | the core's checks and its extraction |
| `make crossings` | the shortest benches at the crossings of the specification's ranges, outside CI |
| `make selfheat` | the operating point with and without the helper's self-heating, outside CI |
| `make model-records` | the model across the band and in compression, outside CI |
| `make wake-phases` | the wake bench at eight en phases across one clock period at slow_cold and fast, outside CI |
| `make datasheet` | doc/datasheet.md and its plots from the last sign-off runs of both versions |
| `make check` | the tests of measure/ beside `signoff run` on every configuration |

CORNER is one of tt, slow, slow_cold and fast, and VARIANT is single (the
default) or diff. An unknown name of either stops with the list. The diff
variant runs sp, nf, two_tone, wake, pd, power, startup and loop, and any
other bench stops with that list. A bench run directly with `signoff sim` needs the project's .venv
on PATH, as the Makefile sets it: `signoff sim signoff/bigbandlna.toml model`
outside make stops on a missing scikit-rf. Run `make venv` once, then
`PATH=$PWD/.venv/bin:$PATH signoff sim ...`. `make datasheet` runs `make signoff` first when no sign-off run is
there. CI runs `make check`, then `make datasheet`.

## 9 Sign-off

The project needs the `signoff` command of this machine, which judges every
row of the locked limits (signoff/bigbandlna.limits.toml) at every corner,
the differential version's own rows at the same corners
(signoff/bigbandlna_diff.toml) and the checks of every drawn block
(signoff/core.toml, bias.toml, booster.toml, power_switch.toml,
level_shifter.toml and gain_switch.toml). Only a run whose last line is
SIGNOFF PASS is signed off. A row of the specification that is not met
stands in signoff/pending and turns the verdict to SIGNOFF OPEN. The list
also holds the project's own open items (stretch rows missed, open review
findings and the tool's wording), which gate nothing, and CI prints it.

Six planted faults, patches under tests/faults/ that signoff applies to a
copy of the project, must each be caught by the check they name. The figures
below are those of the patched copies in the CI run of section 2 (c0c12ea).

| Fault | Slip | Caught by |
|---|---|---|
| twin_left_out | the reference's base resistor fed from bline instead of the twin, in circuit/bias.sp and layout/bias.py | startup_stage2 (3.31 mA at slow, 85 C, extracted) |
| output_coil_digit | L_E2 typed as 90 pH instead of 190 pH | tone_iip3 on the transistors (-13.51 dBm at slow_cold, every corner under -12 dBm, extracted) |
| casc_lo_on_casc | the core's casc_lo port wired to casc in the top level | gain (5.24 dB at slow, every corner under 12 dB, extracted) |
| done_one_cycle_early | done compared with the count after its increment | timer_bench (16 failures, RTL and model) |
| missing_base_via | the Via2 from the output stage's base bus to the Q3 bases left out in layout/core.py | LVS in signoff/core.toml (no match) |
| twin_segments_short | the twin resistor drawn with fewer segments than its netlist in layout/bias.py | LVS in signoff/bias.toml (XRtb 130.26 um long against 163.37 um) |

The differential version has one planted fault of its own,
tests/faults/balun_base_cap_left_out.patch, which leaves out the n side's
AC-ground capacitor in core_diff.sp. Its row gain catches it: S_ds21 falls
to 10.01 dB at slow (the CI run of section 2, extracted blocks, schematic
core_diff).

The test command is `make check`, which CI runs through .ci/run.

## 10 Tools

ngspice 45, Verilator, Icarus Verilog, Yosys, OpenVAF and the `signoff`
command must be on PATH, the kit must be under PDK_ROOT (ihp-sg13g2), and
OpenROAD-flow-scripts with its own OpenROAD and Yosys under FLOW_HOME.
.ci/run installs make, Python 3, g++, Verilator, Icarus Verilog, Yosys, ngspice, time and
python3-yaml (for the flow's settings) from Debian's packages where they are
missing, and checks their versions. OpenVAF, the flow and signoff come from
no package, so .ci/run stops with a message naming any that is missing.
layout/core.py runs on a Python with KLayout's klayout module, PYTHON_EXE
(/opt/eda/bin/python3 by default); where that has none, .ci/run installs the
klayout package from PyPI into .venv. Python 3 with numpy, scipy, scikit-rf,
pytest, matplotlib and pillow is installed into .venv by make.
