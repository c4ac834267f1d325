| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Unity-gain phase margin | at least 55 | 60 | deg | ss_cold vin=0.6 | 60 | 80 | met on the schematic |
| Largest bias current error | at most 10 | 9 | % | ss_cold vin=0.6 | 2 | 9 | met on the schematic |
| Input offset before trim (reported) | no limit | -0.5 | mV | tt sample 1 | -0.7 | 1.2 | measured on the schematic (stretch) |
| Model settling time against the transistors | at most 15 |  | % |  |  |  | not measured |
| LU.b violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Model: share of samples within 0.8 mV | at least 99.5 |  | % |  |  |  | not measured (stretch) |
