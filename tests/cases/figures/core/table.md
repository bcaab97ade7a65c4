| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain at 10 Hz | at least 40 | 48.25 | dB | ss_cold | 48.25 | 72.5 | met |
| dynamic range from the model | at least 72 |  | dB |  |  |  | not measured (stretch) |
| settled supply current | at most 1.7 | 1.234 | mA | ss_cold | 0.5432 | 1.234 | met |
| common-mode error under mismatch, worst sample | at most 15 | 7.125 | mV | tt sample 2 | 0.875 | 7.125 | met |
| unity-gain frequency in both bands | at least 0.8 | 0.85 | MHz | ss_cold lp=1 | 0.85 | 2 | met |
| common-mode error in lp under mismatch | at most 15 | 1.5 | mV | tt lp=1 sample 1 | 0.5 | 1.5 | met |
