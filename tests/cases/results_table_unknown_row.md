| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| a row that no configuration holds | at most 1 | 0.5 | V | tt | 0.5 | 0.5 | met |
