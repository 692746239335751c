| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Core settling | at most 0.5 | 0.001 | mV | ss_85C_1v62 | 0 | 0.001 | met |
