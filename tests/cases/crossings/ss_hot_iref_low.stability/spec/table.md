| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Loop gain at 20 kHz, each stage at each gain setting (transistors) | at least 20 | 21.24 | dB | ss_hot_iref_low | 21.24 | 39.05 | met on the schematic |
| Phase margin, each stage at each gain setting and the common-mode buffer (transistors) | at least 60 | 67.56 | deg | ss_hot_iref_low | 67.56 | 96.98 | met on the schematic |
