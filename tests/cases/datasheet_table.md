| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pole frequency within 1% of 100 kHz | at least 99, at most 101 | 100.2 | kHz | slow_cold | 99.85 | 100.2 | met on the schematic |
| pole frequency, mismatch | at least 99, at most 101 | 99.7 | kHz | tt sample 1 | 99.7 | 100.05 | met on the schematic |
| pole Q, mismatch | at least 28.5, at most 31.5 | 29.6 |  | tt sample 3 | 29.6 | 30.9 | met on the schematic |
| supply current | at most 500 | 401.5 | uA | tt | 401.5 | 401.5 | met on the schematic |
| dynamic range | at least 66 | 43.2 | dB | fast_hot | 43.2 | 45.5 | missed on the schematic (stretch) |
| third harmonic, "model" \| corner curve | at most -60 |  | dBc |  |  |  | not measured |
| worst transmission-gate on-resistance | at most 6 | 2.5 | kohm | slow_cold | 0.25 | 2.5 | met on the schematic |
