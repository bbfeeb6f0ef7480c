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

Every figure below is simulated with the core as drawn by layout/core.py and
extracted by Magic (capacitance only, 442.9 fF of wiring), and every other
block from its SPICE netlist. The runs are named in the last column:

- full run: `make signoff` at the commit that made the helper's collector
  pull-down 40 kohm, whose `signoff run signoff/bigbandlna.toml` gave SIGNOFF
  OPEN (only unbuilt parts open) and whose `signoff run signoff/core.toml`
  gave SIGNOFF PASS;
- wake run: `signoff sim signoff/bigbandlna.toml wake pd --corner tt,slow,slow_cold,fast`
  at the commit that shortened the wake and power-down benches to 300 ns and
  1 us.

The corners are those of the locked limits: tt (2.5 V, 27 C), slow (ss,
worst-case passives and HBT, 2.375 V, 85 C), slow_cold (the same at -40 C)
and fast (ff, best-case passives and HBT, 2.625 V, -40 C). Rows that name
temperatures run at each of them at every corner. The table gives the value
at tt and the worst value over all corners.

| Row | Limit | tt | Worst, at | Netlist, bench | Run |
|---|---|---|---|---|---|
| Gain, lowest S21 from 12 to 24 GHz | at least 12 dB | 15.19 dB | 14.06 dB, slow | extracted core, sp | full |
| Gain over ten mismatch samples | at least 12 dB | | 14.69 dB, tt sample 10 | extracted core, sp | full |
| Noise figure, highest from 12 to 24 GHz | at most 5 dB | 2.66 dB | 3.59 dB, slow | extracted core, nf | full |
| Input match, highest S11 from 12 to 24 GHz | at most -6 dB | -8.36 dB | -7.63 dB, slow | extracted core, sp | full |
| Wake-up to within 1 dB of settled gain | at most 100 ns | 36.49 ns | 36.49 ns, tt | extracted core, wake | wake |
| Power-down current at 85 C | at most 2 uA | 0.066 uA | 0.279 uA, fast | extracted core, pd | wake |
| Supply power | at most 40 mW | 21.56 mW | tt only | extracted core, power | full |
| IIP3 at 18 GHz | at least -12 dBm | not built | | model | |
| Stability, lowest K from 0.1 to 100 GHz | above 1 | 5.31 | 3.18, fast | extracted core, sp | full |
| Stability, lowest B1 from 0.1 to 100 GHz | above 0 | 0.0057 | 0.0038, fast | extracted core, sp | full |
| Highest HBT collector-emitter voltage | at most 1.5 V | 1.38 V | 1.39 V, fast at -40 C | extracted core, stress | full |
| Input-stage current after start-up | 2.4 to 3.6 mA | 3.09 to 3.12 mA | 3.06 to 3.20 mA | extracted core, startup | full |
| Output-stage current after start-up | 3.6 to 5.4 mA | 4.10 to 4.35 mA | 4.07 to 4.38 mA | extracted core, startup | full |
| Settled gain of an 18 GHz tone after enable | at least 12 dB | 16.93 dB | 15.90 dB, slow | extracted core, wake | wake |
| Model gain against S21 at 18 GHz | at most 0.7 dB | not built | | model | |
| Timer testbench failures | 0 | 0 | | RTL, timer | full |
| Timer slack and routing | no negative slack, no violation | not built | | flow | |
| Noise figure at tt (stretch) | at most 4 dB | 2.66 dB | | extracted core, nf | full |
| Gain flatness (stretch) | at most 1.5 dB | 1.93 dB (missed) | 1.95 dB, slow_cold (missed) | extracted core, sp | full |

The project adds rows of its own, given in the next table.

| Row | Limit | tt | Worst, at | Netlist, bench | Run |
|---|---|---|---|---|---|
| Input-stage peak | 20 to 28 GHz | 22.65 GHz | 21.63 to 23.44 GHz | extracted core, stagger | full |
| Output-stage peak | 10 to 15 GHz | 12.02 GHz | 11.35 to 12.59 GHz | extracted core, stagger | full |
| Bias loop phase margin, boost low | at least 60 degrees | 87.4 | 85.7, fast | extracted core, loop | full |
| Bias loop phase margin, boost high | at least 60 degrees | 85.2 | 81.3, fast | extracted core, loop | full |
| Settled gain drift, 200 to 250 ns against 250 to 300 ns | at most 0.1 dB | 0.00005 dB | 0.00045 dB, slow | extracted core, wake | wake |
| Single-tone IIP3 at 18 GHz | at least -12 dBm | -9.58 dBm | -10.91 dBm, slow_cold | extracted core, tone | full |
| S21 at 18 GHz of the core alone with its coils | at least 12 dB | 17.01 dB | 15.98 dB, slow | extracted core, core | full (core.toml) |

signoff prints the amplifier's rows as met "on the schematic" although each
run simulates the extracted core, which each run's cells.spice names; this
stands as a tool row in signoff/pending. The noise figure is an estimate from
.noise with a noiseless 50 ohm source and load, referred to 290 K.

Against the schematic before layout (`signoff run signoff/bigbandlna.toml` at
27b948b, the run of this table's earlier edition), drawing the core lowered
the input stage's peak by about 2.5 GHz. The output emitter coil was then
raised from 144 to 175 pH to keep IIP3 margin at slow_cold (design review,
section 3). Together they lowered the least S21 at slow from 14.85 to 14.06 dB
and widened the gain flatness from 1.52 to 1.95 dB.

Two tones at 17.75 and 18.25 GHz on the transistors, with the extracted core
(`make two-tone TWO_TONE_CORNERS=tt,fast,slow_cold` at the full run's commit),
give -10.51 dBm at tt, -10.43 dBm at fast and -12.17 dBm at slow_cold, 0.9 to
1.3 dB below the single-tone figure. The slow_cold figure misses -12 dBm and
stands in signoff/pending.

## 3 Layout

The core (Q1 to Q4, feedback, coupling, DC-block, base feed and decoupling
parts) is drawn by one klayout.db script, layout/core.py, from the kit's
PCells. It is 298 by 202 um (60292 um2, from `signoff run signoff/core.toml`
in the full run). The parallel HBTs of each stage sit side by side with their
cascodes directly above, the collectors run on Metal3 strips to the coil
ports, and the stage supply capacitors fill the middle over a continuous vss
sheet. The plot below is made by layout/plot_core.py.

![Core layout](doc/core_layout.png)

signoff/core.toml judges the drawn core alone: no DRC error in the kit's
KLayout deck, an LVS match, a capacitance-only extraction and S21 at 18 GHz
with its five coils. Every bench of the amplifier simulates that extraction.

## 4 Use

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
| `make stagger`, `stress`, `pd`, `power`, `startup`, `loop` | the other benches |
| `make timer-test` | the timer's Icarus testbench |
| `make layout`, `drc`, `lvs`, `pex`, `plot` | the core's GDS, its checks, its extraction and its plot |
| `make two-tone` | two-tone IIP3 at tt and fast (TWO_TONE_CORNERS), outside CI |
| `make crossings` | the shortest benches at the crossings of the specification's ranges, outside CI |
| `make selfheat` | the operating point with and without the helper's self-heating, outside CI |
| `make check` | the tests of measure/, then `signoff run` on every configuration |

CORNER is one of tt, slow, slow_cold and fast, and an unknown name stops with
the list. `make model` and `make datasheet` are not built yet and stop with a
message.

## 5 Sign-off

The project needs the `signoff` command of this machine, which judges every
row of the locked limits (signoff/bigbandlna.limits.toml) at every corner,
and the drawn core's checks (signoff/core.toml). Only a run whose last line is
SIGNOFF PASS is signed off. While rows stand in signoff/pending, the verdict
is SIGNOFF OPEN, and CI prints that list.

The test command is `make check`, which CI runs through .ci/run.

## 6 Tools

ngspice 45, Verilator, Icarus Verilog, Yosys and the `signoff` command must be
on PATH, and the kit must be under PDK_ROOT (ihp-sg13g2). .ci/run installs
make, Python 3, g++, Verilator, Icarus Verilog, Yosys and ngspice from
Debian's packages where they are missing, and checks their versions.
layout/core.py runs on a Python with KLayout's klayout module, PYTHON_EXE
(/opt/eda/bin/python3 by default); where that has none, .ci/run installs the
klayout package from PyPI into .venv. Python 3 with numpy, scipy, scikit-rf,
pytest and matplotlib is installed into .venv by make.
