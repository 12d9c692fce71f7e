| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SNDR, -6 dBFS 1 kHz tone, model | at least 72 | 78.5 | dB | ss_hot sample 3 | 78.5 | 88.2 | met on the schematic |
| First-integrator OTA settles a full DAC step to 0.05% | at most 400 | 213.79 | ns | ss_hot | 160.2 | 213.79 | met on the schematic |
| ota2 DC gain \| open loop | at least 50 | 48.2 | dB | ff_cold | 48.2 | 73.7 | missed on the schematic |
| Time constants of the slowest switch | at least 10 | 42 | tau | ss_cold | 42 | 70 | met |
| Core errors | at most 0 | 0 | count | tt | 0 | 0 | met |
| Untrimmed offset, printed | no limit | -87.9 | uV | ff_cold | -87.9 | 40.1 | measured on the schematic (stretch) |
| Dynamic range, model | at least 92 |  | dB |  |  |  | not measured (stretch) |
