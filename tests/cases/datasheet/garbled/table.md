| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| failed checks of the logic bench | at most 0 | 0 |  | tt
