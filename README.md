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
sign-off run of .ci/run on a fresh clone of 597ba32, in which
`signoff run signoff/bigbandlna.toml` and `signoff run signoff/core.toml`
both ended with SIGNOFF PASS.

Every transistor figure is simulated with the core as drawn by
layout/core.py and extracted by Magic (capacitance only, 442.9 fF of wiring),
and every other block from its SPICE netlist. The corners are those of the
locked limits: tt (2.5 V, 27 C), slow (ss, worst-case passives and HBT,
2.375 V, 85 C), slow_cold (the same at -40 C) and fast (ff, best-case
passives and HBT, 2.625 V, -40 C).

| Row | Limit | tt | Worst, at | Source |
|---|---|---|---|---|
| Gain, lowest S21 from 12 to 24 GHz | at least 12 dB | 15.19 dB | 14.06 dB, slow | extracted core |
| Gain over ten mismatch samples | at least 12 dB | | 14.69 dB, tt sample 10 | extracted core |
| Noise figure, highest from 12 to 24 GHz | at most 5 dB | 2.66 dB | 3.59 dB, slow | extracted core |
| Input match, highest S11 from 12 to 24 GHz | at most -6 dB | -8.36 dB | -7.63 dB, slow | extracted core |
| Wake-up to within 1 dB of settled gain | at most 100 ns | 36.49 ns | 36.49 ns, tt | extracted core |
| Power-down current at 85 C | at most 2 uA | 0.066 uA | 0.279 uA, fast | extracted core |
| Supply power | at most 40 mW | 21.56 mW | tt only | extracted core |
| IIP3 at 18 GHz, two tones on the model (1) | at least -12 dBm | -10.65 dBm | -12.10 dBm, slow_cold (missed) | model |
| Model gain against S21 at 18 GHz | at most 0.7 dB | 0.019 dB | 0.032 dB, slow | model against extracted core |
| Stability, lowest K and B1 from 0.1 to 100 GHz | above 1 and 0 | 5.31, 0.0057 | 3.18, 0.0038, fast | extracted core |
| Highest HBT collector-emitter voltage | at most 1.5 V | 1.38 V | 1.39 V, fast at -40 C | extracted core |
| Stage currents after start-up | 2.4 to 3.6 mA, 3.6 to 5.4 mA | 3.09 to 3.12, 4.10 to 4.35 mA | 3.06 to 3.20, 4.07 to 4.38 mA | extracted core |
| Settled gain of an 18 GHz tone after enable | at least 12 dB | 16.93 dB | 15.90 dB, slow | extracted core |
| Timer bench failures | 0 | 0 | | RTL and model |
| Timer slack at slow and fast, 5 % derate | at least 0 ns | | 0.277 ns, 0.138 ns | routed timer |
| Timer routing violations | 0 | 0 | | routed timer |
| Noise figure at tt (stretch) | at most 4 dB | 2.66 dB | | extracted core |
| Gain flatness (stretch) | at most 1.5 dB | 1.93 dB (missed) | 1.95 dB, slow_cold (missed) | extracted core |

(1) From the model run named below, because the model gained its
quadrature and envelope terms after the CI run.

Two rows of the project compare the model with two tones at 17.75 and
18.25 GHz on the transistors, which the model bench runs at every corner
and which the fit does not use. Their figures, in the next table, come from
`signoff sim signoff/bigbandlna.toml model --corner tt,slow,slow_cold,fast`
on the working tree at c8ccb69.

| Row | Limit | tt | slow | slow_cold | fast | Source |
|---|---|---|---|---|---|---|
| two_tone_iip3, two tones on the transistors | at least -11 dBm | -10.51 dBm | -10.39 dBm | -12.17 dBm (missed) | -10.43 dBm | extracted core |
| iip3, two tones on the model | at least -12 dBm | -10.65 dBm | -10.69 dBm | -12.10 dBm (missed) | -10.34 dBm | model |
| model_iip3_agreement | at most 0.5 dB | 0.14 dB | 0.31 dB | 0.08 dB | 0.09 dB | model against extracted core |

Both IIP3 rows miss at slow_cold and stand in signoff/pending. The model
used to read 0.9 to 1.3 dB above the transistors' two tones, because the
memoryless cubic saw neither the cubic's quadrature part nor the slow
envelope of the rectified base current (section 3). It now follows them
within 0.31 dB, so the locked iip3 row is missed by 0.10 dB at slow_cold
for as long as the core's own two-tone figure is under -12 dBm.

The project adds rows of its own: the stagger peaks (22.65 GHz and
12.02 GHz at tt, within 20 to 28 and 10 to 15 GHz at every corner), the bias
loop's phase margin (81.3 degrees at least), the settled gain drift, the
wake-up gain overshoot (added after the CI run, at most 1 dB), the
single-tone IIP3 on the transistors (-10.91 dBm at slow_cold), the clock
gate's enable margins on the routed timer (1.61 ns before clk falls and
0.31 ns after it rises, the worse of slow and fast) and, in
signoff/core.toml, S21 of the core alone (15.98 dB at slow). The datasheet
lists them with the others.

signoff prints the amplifier's rows as met "on the schematic" although each
run simulates the extracted core, which each run's cells.spice names; this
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
supplies behind their 63 ohm resistors and compresses, the slow one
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
| tau_settle | the decay of that product's error after boost (benches/settle.sp, timer co-simulated) |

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
at fast, and a third of the single tone's AM-PM was lost. Runs at a quarter
of the step or less agreed with the trapezoidal ones within 0.03 dB.

The next table gives the model's figures at each corner from
`signoff sim signoff/bigbandlna.toml model --corner tt,slow,slow_cold,fast -j 3`
on the model, bench and benches of 9770e82 (model fitted on the extracted
core). The whole run took 51 s.

| Figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| two tones on the transistors, dBm | -9.21 | -9.27 | -10.43 | -8.83 |
| two tones on the model, dBm | -9.44 | -9.47 | -10.54 | -9.18 |
| gap, dB | 0.23 | 0.21 | 0.11 | 0.35 |
| single-tone IIP3 on the transistors, dBm | -8.90 | -9.27 | -9.70 | -8.36 |
| a1, V/V | 12.76 | 11.57 | 14.98 | 13.75 |
| a3, 1/V^2 | -1081 | -949 | -1594 | -1413 |
| a3 of the single-tone fit, 1/V^2 | -1319 | -1303 | -1866 | -1257 |
| a3_quadrature, 1/V^2 | -422 | -513 | -897 | -340 |
| a_envelope, 1/V^2 | -509 | -700 | -629 | 74 |
| a_envelope_quadrature, 1/V^2 | -472 | -497 | -804 | -201 |
| tau_envelope, ns | 0.26 | 0.38 | 0.35 | 0.32 |
| a_drift, 1/V^2 | 479 | 340 | 511 | 690 |
| a_drift_quadrature, 1/V^2 | 147 | 144 | 260 | 78 |
| tau_drift, ns | 3.99 | 2.52 | 2.83 | 5.64 |
| model gain against S21, dB | 0.002 | 0.002 | 0.003 | 0.000 |

A single envelope term fitted to the step's magnitude alone ran its tau to
the end of the grid (100 ns) at slow and slow_cold, because the fast
compression and the slow relaxation cancel in the magnitude from 0.25 to
2 ns. The step's phase and the two time constants separate them. The
two-tone IIP3 of the transistors at tt moves with the tone spacing (-9.53,
-9.18 and -7.93 dBm at 0.125, 0.5 and 1 GHz, gear at a quarter step), so
the 0.5 GHz beat sits on the fast term's roll-off.

The parameters by corner are also in the datasheet. The model's wake-up in
the CI run (32.5 ns at tt, 25.4 to 55.2 ns over the corners) is an
estimate, because the stage currents start late and overshoot while
boosted, which one state does not follow. The wake-up row is judged on the
transistors.

`make model-records` refits the model at 12, 15, 21 and 24 GHz at every
corner and writes doc/records/model_iip3_band.csv and, from the 18 GHz cards,
the model's compression (doc/records/model_compression.csv). In the records
run (`make model-records` at 7fc1d6a, whose two CSV steps were run by hand
with the same arguments because signoff sim had exited with 1 on the missed
iip3 row) the model's IIP3 across the band lay between -12.94 dBm
(slow_cold, 21 GHz) and -9.53 dBm (slow, 15 GHz), its input P1dB at 18 GHz
between -20.42 dBm (slow_cold) and -18.78 dBm (fast), and its gain agreed
with S21 within 0.28 dB across the band. The input P1dB is that of the
fitted model; no transistor run of compression is recorded.

Away from 18 GHz the model follows the transistors' two tones less well.
The next table gives, from the same run, the transistors' two-tone IIP3
and the model's distance from it, largest over the four corners.

| Frequency | Two tones on the transistors, dBm | Largest gap, dB, at |
|---|---|---|
| 12 GHz | -12.38 to -9.01 | 0.84, slow (model lower) |
| 15 GHz | -10.48 to -8.85 | 0.68, slow (model lower) |
| 18 GHz | -12.17 to -10.39 | 0.31, slow (model lower) |
| 21 GHz | -13.75 to -10.69 | 0.97, fast (model higher) |
| 24 GHz | -12.83 to -9.32 | 1.86, slow (model lower) |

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

flow/timer.sh runs the stock OpenROAD flow (platform ihp-sg13g2) on the
timer at the slow and fast corners with a 5 % derate, then times the routed
block at each corner alone. OpenSTA breaks the loop from done through the
clock gate to done's clock pin at the boost gate, so it does not time the
gate's enable. flow/sta.tcl therefore sums the routed arcs from done to the
gate itself and prints both margins. The flow's GDS stays under build/.

## 5 Layout

The core (Q1 to Q4, feedback, coupling, DC-block, base feed and decoupling
parts) is drawn by one klayout.db script, layout/core.py, from the kit's
PCells. It is 298 by 202 um (60292 um2, from `signoff run signoff/core.toml`
in the CI run). The parallel HBTs of each stage sit side by side with their
cascodes directly above, the collectors run on Metal3 strips to the coil
ports, and the stage supply capacitors fill the middle over a continuous vss
sheet. The plot below is made by layout/plot_core.py.

![Core layout](doc/core_layout.png)

signoff/core.toml judges the drawn core alone: no DRC error in the kit's
KLayout deck, an LVS match, a capacitance-only extraction and S21 at 18 GHz
with its five coils. Every bench of the amplifier simulates that extraction.

## 6 Use

The benches are plain ngspice decks under benches/, run through signoff at one
corner by make. Set-up (the Python environment, the timer's co-simulation
library, its standard-cell netlist and the core's GDS) is done inside the
targets.

| Command | What it runs |
|---|---|
| `make sp CORNER=slow` | S-parameters, K and B1 from 0.1 to 100 GHz |
| `make nf CORNER=fast` | noise figure from .noise, 12 to 24 GHz |
| `make wake TEMP=-40` | enable to settled gain, timer co-simulated |
| `make tone` | single-tone IIP3 fit at 18 GHz |
| `make model CORNER=slow` | the model's fit on the transistors, two tones on the transistors and the compiled model |
| `make stagger`, `stress`, `pd`, `power`, `startup`, `loop`, `supply_step` | the other benches |
| `make timer-test` | the timer's Icarus testbench and its co-simulation with the model |
| `make flow` | the timer's place and route and its timing, in build/flow |
| `make layout`, `drc`, `lvs`, `pex`, `plot` | the core's GDS, its checks, its extraction and its plot |
| `make crossings` | the shortest benches at the crossings of the specification's ranges, outside CI |
| `make selfheat` | the operating point with and without the helper's self-heating, outside CI |
| `make model-records` | the model across the band and in compression, outside CI |
| `make wake-phases` | the wake bench at eight en phases across one clock period at slow_cold and fast, outside CI |
| `make datasheet` | doc/datasheet.md and its plots from the last sign-off run |
| `make check` | the tests of measure/, then `signoff run` on every configuration |

CORNER is one of tt, slow, slow_cold and fast, and an unknown name stops with
the list. `make datasheet` runs `make signoff` first when no sign-off run is
there. CI runs `make check`, then `make datasheet`.

## 7 Sign-off

The project needs the `signoff` command of this machine, which judges every
row of the locked limits (signoff/bigbandlna.limits.toml) at every corner,
and the drawn core's checks (signoff/core.toml). Only a run whose last line is
SIGNOFF PASS is signed off. A row of the specification that is not met
stands in signoff/pending and turns the verdict to SIGNOFF OPEN. The list
also holds the project's own open items (the stretch rows that are missed
and the tool's wording), which gate nothing, and CI
prints it.

Four planted faults, patches under tests/faults/ that signoff applies to a
copy of the project, must each be caught by the row they name. The figures
below are those of the patched copies in the sign-off run of .ci/run on a
fresh clone of 0104139.

| Fault | Slip | Caught by |
|---|---|---|
| twin_left_out | the reference's base resistor fed from bline instead of the twin | startup_stage2 (3.33 mA at slow, 85 C, extracted core) |
| output_coil_digit | L_E2 typed as 75 pH instead of 175 pH | iip3 on the model (-14.69 dBm at slow_cold, -12.77 dBm at best) |
| done_one_cycle_early | done compared with the count after its increment | timer_bench (16 failures, RTL and model) |
| missing_base_via | the Via2 from the output stage's base bus to the Q3 bases left out in layout/core.py | LVS in signoff/core.toml (no match) |

The model's quadrature and envelope terms came after that run. On a copy of
the working tree at c8ccb69 with output_coil_digit applied,
`signoff sim signoff/bigbandlna.toml model --corner slow_cold,tt` gave the
model's IIP3 as -15.64 dBm at slow_cold and -14.06 dBm at tt, within
0.22 dB of two tones on the patched transistors. The other corners were
not run on the patched copy. Because the clean model misses iip3 at
slow_cold, `signoff run signoff/bigbandlna.toml --only faults` at 9bb4fbc
counts no catch for this fault, which stands in signoff/pending until iip3
is met at every corner.

The test command is `make check`, which CI runs through .ci/run.

## 8 Tools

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
