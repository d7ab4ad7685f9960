| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least phase margin over every band and both divide ratios | at least 55 | 51.25 | deg | slow_cold | 51.25 | 51.25 | missed on the schematic |
| from reset release to lock, band search included, worst of both divide ratios | at most 10 | 6.975 | us | slow_cold | 6.975 | 6.975 | met on the schematic |
| open-loop unity-gain frequency at 1.0 GHz output | at least 4, at most 6 |  | MHz |  |  |  | not measured |
