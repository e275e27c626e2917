| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest plateau of the burst | at least 95 | 99.1 | % | ss_hot | 99.1 | 99.3 | met on the schematic |
| longest rail-zero edge | at most 15 | 9.5 | ns | ss_hot | 7 | 9.5 | met on the schematic |
| edge-time error of the model | at most 15 |  | % |  |  |  | not measured |
| output pulse rate | at least 7.45, at most 7.55 | 7.4997 | MHz | ss_hot | 7.4997 | 7.5002 | met on the schematic |
| p-well junction charge \| per cycle | at most 1 | 2 | pC | ss_hot | 1.5 | 2 | missed on the schematic |
