| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the low demo row | at least 2 |  | V |  |  |  | not measured |
| the high demo row | at most 10 |  | ps |  |  |  | not measured |
