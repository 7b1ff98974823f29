| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current plus the bias current fed into ibias | at most 300 | 243.03 | uA | ff_hot | 227.68 | 243.03 | met on the schematic |
