| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole column: \|Vout - (Vreset - Vsig)\| | at most 2 | 0.41 | mV | ss_m10C_1v62 | 0.12 | 0.41 | met on the schematic |
| Residual output offset | at least -3, at most 3 | 0.35 | mV | tt_27C_1v80, 3sigma of 30 samples | -0.16 | 0.35 | met on the schematic |
| Settling at 100 kHz (stretch) | at most 0.5 | 0.7 | mV | ff_85C_1v98 | 0.1 | 0.7 | missed on the schematic (stretch) |
| Model against transistors | at most 1 |  | mV |  |  |  | not measured |
| Switch on-resistance | at most 8 | 5.6 | kOhm | ss_m10C_1v62 | 5.6 | 5.6 | met on the schematic |
| INL bench: lowest swing | at least -1, at most 1 | 10.5 | mV | ff_85C_1v98 | -0.1 | 10.5 | missed on the schematic |
