| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DNL, largest magnitude | at most 0.5 | 0.31 | LSB | tt iref=5u sample 2 | 0.05 | 0.31 | met on the schematic |
| Code after the step | at least 8, at most 8 | 7 | code | ss_cold iref=5u | 7 | 8 | missed on the schematic |
| Anode voltage at 320 uA | at most 1.1 | 0.78 | V | ss_cold iref=20u | 0.78 | 0.78 | met on the schematic |
| Supply power | at most 10 | 8.5 | mW | tt iref=20u | 8.5 | 8.5 | met on the schematic |
| Model against transistors | at most 0.25 |  | LSB |  |  |  | not measured |
| Systematic gain error | at least -0.5, at most 0.5 | -2 | % | ss_cold iref=5u | -2 | 0.25 | missed on the schematic |
