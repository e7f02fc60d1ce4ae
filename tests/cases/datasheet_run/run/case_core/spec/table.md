| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Anode voltage at 320 uA, the drawn core alone | at most 1.1 | 0.81 | V | ss_cold iref=20u | 0.81 | 0.81 | met |
| Largest gate difference, copy against MPD or group against MNR | at most 0.5 | 1.4949 | mV | tt iref=20u | 0.4512 | 1.4949 | missed |
