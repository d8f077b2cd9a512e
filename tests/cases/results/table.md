| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ENC at 10 pF | at most 450 | 380.7 | e | ff_hot | 271.6 | 380.7 | met on the schematic |
| Model against transistors | at most 15 | 6.5 | % | tt | 6.5 | 6.5 | met on the schematic |
| Supply rejection | at most 400 | 4030 | e/mV | tt | 4030 | 4030 | missed on the schematic (stretch) |
