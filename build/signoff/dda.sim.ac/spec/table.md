| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop DC differential gain, inputs at VDD/2, 0.5 pF load | at least 50 | 55.174 | dB | ss_hot | 55.174 | 61.877 | met on the schematic |
| unity-gain frequency of the open-loop gain, 0.5 pF load | at least 50 | 52.46 | MHz | ss_hot | 52.46 | 121.95 | met on the schematic |
| phase margin at the unity-gain frequency, 0.5 pF load | at least 55 | 61.359 | deg | ff_cold | 61.359 | 75.602 | met on the schematic |
