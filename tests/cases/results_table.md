| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| column gain at 64 | at most 4 | 2.1 | % | ss_hot | 1.2 | 2.1 | met on the schematic |
| staircase error | at most 2 | 0.9 | mV | ff_cold | 0.1 | 0.9 | met on the schematic |
