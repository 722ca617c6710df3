| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest change of IOUTP - IOUTN between adjacent codes of the DAC alone over 10 samples at the two extreme corners, where the locked row samples at tt | at least 0 | 14.7 | nA | tt sample 7 | 14.7 | 20.6 | met |
