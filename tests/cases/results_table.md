| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Droop at full-scale DC input, isolated 50 ns window, DAC connected throughout, against the line of the first 5 ns (transistors) | at most 2 | 1.25 | % | ss_cold | 0.61 | 1.25 | met |
| Codes follow the held charge at typical: worst \|code + 0.5 - held/LSB\| over the eight-level sweep, held voltage read at the sampling instant (whole channel, transistors) | at most 1 | 0.82 | LSB | tt | 0.82 | 0.82 | met |
| Largest difference between the model's held codes and the transistors' over the eight-level sweep (model against transistors) | at most 1 |  | LSB |  |  |  | not measured |
| Icarus reset test: unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
