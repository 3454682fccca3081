| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input TG Ron change over 0.59 V to 2.39 V | at most 8 |  | ohm |  |  |  | not measured |
