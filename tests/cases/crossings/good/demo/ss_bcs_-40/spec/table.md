| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the low demo row | at least 2 | 2.5 | V | ss_bcs temp=-40.0 | 2.5 | 2.5 | met on the schematic |
| the high demo row | at most 10 | 12.25 | ps | ss_bcs temp=-40.0 | 12.25 | 12.25 | missed on the schematic |
