| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT 400 us after enable, 10 uA | at least 1.08, at most 1.32 | 1.2376 | V | ss_cold | 1.1682 | 1.2376 | met on the schematic |
| supply current at no load | at most 3 | 2.25 | uA | tt | 2.25 | 2.25 | met on the schematic |
| phase margin at every load | at least 45 |  | deg |  |  |  | not measured |
| stretch: supply rejection at 1 kHz | at least 30 | 38.2 | dB | ff_hot | 38.2 | 44.5 | met on the schematic (stretch) |
| ENR rise to RDY | at most 30 | 43.2 |  | ss_cold | 43.2 | 43.2 | missed |
| VOUT's peak on a 100 uA release | at most 1.32 | 1.3264 |  | tt | 1.2471 | 1.3264 | missed on the schematic |
| sigma of VREF over the seeds | at most 0.01074 | 0.0065 |  | tt, sigma of 3 samples | 0.0065 | 0.0065 | met |
| the model's law against the speed-up's charge | at most 2 | 1.9 | % | ff_hot | 0.8 | 1.9 | met on the schematic |
