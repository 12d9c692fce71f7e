| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ota2 DC gain \| open loop | at least 50 | 73.7 | dB | ff_cold | 60.1 | 73.7 | met |
