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

The figures below are from the schematic (no layout is drawn yet), simulated
by `signoff run signoff/bigbandlna.toml` at the four corners of the locked
limits: tt (2.5 V, 27 C), slow (ss, worst-case passives and HBT, 2.375 V,
85 C), slow_cold (the same at -40 C) and fast (ff, best-case passives and HBT,
2.625 V, -40 C). Rows that name temperatures run at each of them at every
corner. The table gives the value at tt and the worst value over all corners.

| Row | Limit | tt | Worst, at | Source |
|---|---|---|---|---|
| Gain, lowest S21 from 12 to 24 GHz | at least 12 dB | 16.10 dB | 14.85 dB, slow | schematic, sp |
| Gain over ten mismatch samples | at least 12 dB | | 15.66 dB, tt sample 10 | schematic, sp |
| Noise figure, highest from 12 to 24 GHz | at most 5 dB | 2.57 dB | 3.41 dB, slow | schematic, nf |
| Input match, highest S11 from 12 to 24 GHz | at most -6 dB | -9.07 dB | -8.29 dB, slow | schematic, sp |
| Wake-up to within 1 dB of settled gain | at most 100 ns | 36.95 ns | 36.95 ns, tt | schematic, wake |
| Power-down current at 85 C | at most 2 uA | 0.066 uA | 0.279 uA, fast | schematic, pd |
| Supply power | at most 40 mW | 21.69 mW | tt only | schematic, power |
| IIP3 at 18 GHz | at least -12 dBm | not built | | model |
| Stability, lowest K from 0.1 to 100 GHz | above 1 | 5.87 | 3.38, fast | schematic, sp |
| Stability, lowest B1 from 0.1 to 100 GHz | above 0 | 0.0055 | 0.0037, fast | schematic, sp |
| Highest HBT collector-emitter voltage | at most 1.5 V | 1.37 V | 1.38 V, fast at 85 C | schematic, stress |
| Input-stage current after start-up | 2.4 to 3.6 mA | 3.09 to 3.12 mA | 3.06 to 3.20 mA | schematic, startup |
| Output-stage current after start-up | 3.6 to 5.4 mA | 4.22 to 4.42 mA | 4.20 to 4.46 mA | schematic, startup |
| Settled gain of an 18 GHz tone after enable | at least 12 dB | 17.40 dB | 16.32 dB, slow | schematic, wake |
| Model gain against S21 at 18 GHz | at most 0.7 dB | not built | | model |
| Timer testbench failures | 0 | 0 | | RTL, timer |
| Timer slack and routing | no negative slack, no violation | not built | | flow |
| Noise figure at tt (stretch) | at most 4 dB | 2.57 dB | | schematic, nf |
| Gain flatness (stretch) | at most 1.5 dB | 1.36 dB | 1.52 dB, slow (missed) | schematic, sp |

The project adds rows of its own, given in the next table.

| Row | Limit | tt | Worst, at | Source |
|---|---|---|---|---|
| Input-stage peak | 20 to 28 GHz | 25.1 GHz | 23.4 to 26.6 GHz | schematic, stagger |
| Output-stage peak | 10 to 15 GHz | 12.7 GHz | 11.7 to 13.5 GHz | schematic, stagger |
| Bias loop phase margin, boost low | at least 60 degrees | 87.4 | 85.7, fast | schematic, loop |
| Bias loop phase margin, boost high | at least 60 degrees | 85.2 | 81.2, fast | schematic, loop |
| Settled gain drift, 300 to 350 ns against 350 to 400 ns | at most 0.1 dB | below 0.001 dB | below 0.001 dB | schematic, wake |

All figures come from one run of `signoff run signoff/bigbandlna.toml` on the
schematic, at the commit that added this table. Its verdict was SIGNOFF OPEN,
because the model, the timer's flow and the layout are not built yet and
stand in signoff/pending. The noise figure is an estimate from .noise with a
noiseless 50 ohm source and load, referred to 290 K.

## 3 Use

The benches are plain ngspice decks under benches/, run through signoff at one
corner by make. Set-up (the Python environment and the timer's co-simulation
library) is done inside the targets.

| Command | What it runs |
|---|---|
| `make sp CORNER=slow` | S-parameters, K and B1 from 0.1 to 100 GHz |
| `make nf CORNER=fast` | noise figure from .noise, 12 to 24 GHz |
| `make wake TEMP=-40` | enable to settled gain, timer co-simulated |
| `make stagger`, `stress`, `pd`, `power`, `startup`, `loop` | the other benches |
| `make timer-test` | the timer's Icarus testbench |
| `make check` | the tests of measure/, then `signoff run` on every configuration |

CORNER is one of tt, slow, slow_cold and fast, and an unknown name stops with
the list. `make layout`, `drc`, `lvs`, `pex`, `model` and `datasheet` are not
built yet and stop with a message.

## 4 Sign-off

The project needs the `signoff` command of this machine, which judges every
row of the locked limits (signoff/bigbandlna.limits.toml) at every corner.
Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in
signoff/pending, the verdict is SIGNOFF OPEN, and CI prints that list.

The test command is `make check`, which CI runs through .ci/run.

## 5 Tools

ngspice 45, Verilator, Icarus Verilog and Yosys must be on PATH, and the kit must be
under PDK_ROOT (ihp-sg13g2). Python 3 with numpy, scipy, scikit-rf, pytest and
matplotlib is installed into .venv by make.
