| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| model gain less transistor gain | at least -3, at most 3 | 1.5 | dB | tt | 1.5 | 1.5 | met on the schematic |
| least Vds - Vdsat, balanced and at both peaks | at least 50 | 58.671 | mV | ff_hot | 58.671 | 81.298 | met on the schematic |
