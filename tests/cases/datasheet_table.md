| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest S21 across 12 to 24 GHz, 50 ohm \|\| 50 fF load | at least 12 | 13.5 | dB | hot | 13.5 | 15 | met on the schematic |
| highest S11 across 12 to 24 GHz | at most -6 | -7.5 | dB | tt | -8.25 | -7.5 | met on the schematic |
| highest noise figure across 12 to 24 GHz | at most 5 | 3.25 | dB | hot | 2.5 | 3.25 | met on the schematic |
| enable to settled gain | at most 100 | 36.5 | ns | tt | 30 | 36.5 | met on the schematic |
| input-stage current after a supply ramp | at least 2.4, at most 3.6 | 3.5 | mA | tt temp=85 | 2.6 | 3.5 | met on the schematic |
| supply power | at most 40 | 21.5 | mW | tt | 21.5 | 21.5 | met on the schematic |
| IIP3 at 18 GHz on the model | at least -12 | -11 | dBm | hot | -11 | -10 | met on the schematic |
| model gain against the transistors' S21 | at most 0.7 | 0.5 | dB | tt | 0.25 | 0.5 | met on the schematic |
| lowest S21 over mismatch samples | at least 12 | 13.75 | dB | tt sample 2 | 13.75 | 14.5 | met on the schematic |
| lowest Rollett K | at least 1 | 5.5 |  | tt | 5.5 | 8.25 | met on the schematic |
| lowest B1 | at least 0 | 0.0057 |  | tt | 0.0057 | 0.0081 | met on the schematic |
| highest noise figure at typical | at most 4 | 2.5 | dB | tt | 2.5 | 2.5 | met on the schematic (stretch) |
| timer bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| detailed-route violations | at most 0 |  |  |  |  |  | not measured |
| highest minus lowest S21 | at most 1.5 | 1.9 | dB | tt | 1.4 | 1.9 | missed on the schematic (stretch) |
| lowest low-gain S21 across 12 to 24 GHz | at least 2 | 3.75 | dB | hot | 3.75 | 5 | met on the schematic |
| highest low-gain S11 across 12 to 24 GHz | at most -6 | -8.5 | dB | tt | -8.75 | -8.5 | met on the schematic |
| lowest low-gain Rollett K | at least 1 | 6.5 |  | tt | 6.5 | 9.25 | met on the schematic |
| lowest low-gain B1 | at least 0 | 0.0061 |  | tt | 0.0061 | 0.0092 | met on the schematic |
| highest low-gain noise figure across 12 to 24 GHz | at most 10 | 9.75 | dB | hot gain_lo_on=1 | 8.5 | 9.75 | met on the schematic |
| supply power in low gain | at most 40 | 22 | mW | tt gain_lo_on=1 | 22 | 22 | met on the schematic |
| gain step over mismatch samples, printed only | no limit | 8.25 | dB | tt sample 1 | 8.25 | 9.5 | measured on the schematic (stretch) |
