| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| First-integrator OTA settles a full DAC step to 0.05% | at most 400 | 213.79 | ns | ss_hot | 160.2 | met on the schematic |
