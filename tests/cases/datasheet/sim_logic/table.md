| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| failed checks of the logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| lines of the logic's RTL that its bench runs | at least 90 | 99.7 | % | tt | 99.7 | 99.7 | met |
