| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| duty error | at most 3 | 0.838 | % | tt | met |
