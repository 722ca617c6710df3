| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred offset after the production trim, 27 C and 3.3 V | at least -250, at most 250 | 103.74 | uV | tt sample 2 | met on the schematic |
