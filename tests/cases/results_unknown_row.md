| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| a row no configuration has | at most 4 | 2.1 | % | ss_hot | 1.2 | 2.1 | met on the schematic |
