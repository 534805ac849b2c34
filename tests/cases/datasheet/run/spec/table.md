| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least time from the receiver output settling to ENR falling | at least 250 | 120 | ps | ff_hot | 120 | 1229 | missed on the schematic |
| energy per read for repeated data over that for alternating data | at most 40 | 56.04 | % | tt | 56.04 | 56.04 | missed on the schematic (stretch) |
