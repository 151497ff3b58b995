| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest output frequency (transistors) | at most 2 | 2.4 | GHz | fast | 0.684 | 2.4 | missed on the schematic |
| highest output frequency (transistors) | at least 2.75 | 2.5 | GHz | slow | 2.5 | 8.2 | missed on the schematic |
| lock from cold start (model) | at most 15 | 20 | us | typ | 10.82 | 20 | missed on the schematic |
| integrated jitter (model estimate) | at most 8 | 7 | ps | slow | 7 | 7 | met on the schematic |
| stretch goal for the integrated jitter (model estimate) | at most 6 | 7 | ps | slow | 7 | 7 | missed on the schematic (stretch) |
| phase spacing error under mismatch (transistors) | at most 3.5 |  | ps |  |  |  | not measured |
| failed checks of the logic bench | at most 0 | 57 |  | typ | 57 | 57 | missed |
| input frequencies that div2 does not divide exactly by two | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
