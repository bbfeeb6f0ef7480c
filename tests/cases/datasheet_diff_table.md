| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest S_ds21 across 12 to 24 GHz, each output 50 ohm \|\| 50 fF | at least 12 | 13.25 | dB | hot | 13.25 | 14.5 | met on the schematic |
| lowest S_ds21 over mismatch samples | at least 12 | 13.5 | dB | tt sample 2 | 13.5 | 14.25 | met on the schematic |
| largest amplitude imbalance across 12 to 24 GHz | at most 1 | 0.75 | dB | tt | 0.5 | 0.75 | met on the schematic |
| largest phase imbalance across 12 to 24 GHz | at most 10 | 6.25 | deg | hot | 4.5 | 6.25 | met on the schematic |
| highest S11 across 12 to 24 GHz | at most -6 | -9.5 | dB | tt | -11 | -9.5 | met on the schematic |
| lowest Rollett K of the mixed-mode two-port | at least 1 | 2.5 |  | hot | 2.5 | 3.25 | met on the schematic |
| lowest B1 of the mixed-mode two-port | at least 0 | 0.004 |  | tt | 0.004 | 0.0065 | met on the schematic |
| highest noise figure to the differential output | at most 5 | 3.75 | dB | hot | 3 | 3.75 | met on the schematic |
| current of the balun's p side after a supply ramp | at least 3.6, at most 5.4 | 5.25 | mA | hot temp=-40 | 4 | 5.25 | met on the schematic |
| supply power | at most 40 | 22.5 | mW | tt | 22.5 | 22.5 | met on the schematic |
| enable to settled differential gain | at most 100 | 47.25 | ns | hot | 40.5 | 47.25 | met on the schematic |
| settled gain drift after enable | at most 0.1 |  | dB |  |  |  | not measured |
| lowest low-gain S_ds21 across 12 to 24 GHz | at least 2 | 2.5 | dB | hot | 2.5 | 3.5 | met on the schematic |
| highest low-gain S11 across 12 to 24 GHz | at most -6 | -8.25 | dB | tt | -9 | -8.25 | met on the schematic |
| lowest low-gain Rollett K of the mixed-mode two-port | at least 1 | 3.75 |  | hot | 3.75 | 4.5 | met on the schematic |
| lowest low-gain B1 of the mixed-mode two-port | at least 0 | 0.005 |  | tt | 0.005 | 0.007 | met on the schematic |
