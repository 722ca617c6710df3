| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred offset after the production trim, 27 C and 3.3 V | at least -250, at most 250 | 103.74 | uV | tt sample 2 | -62.223 | 103.74 | met on the schematic |
| model prediction of the residual offset after trim less the transistor-level result, each emulated offset | at least -50, at most 50 | -18.404 | uV | fast_hot | -18.404 | -9.4193 | met on the schematic |
| self-checking bench of the trim register against its model | at most 0 | 0 |  | tt | 0 | 0 | met |
