| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| First transition of the drawn array | at least 0.1, at most 0.9 | 0.55 | LSB | tt iref=5u sample 2 | 0.48 | 0.55 | met |
