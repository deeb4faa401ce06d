| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wake-up time | at most 200 | 150.2 | ns | ss_1p08V_m40C | 144.83 | 150.2 | met on the schematic |
| the same wake-up, stretch limit | at most 100 | 150.2 | ns | ss_1p08V_m40C | 144.83 | 150.2 | missed on the schematic (stretch) |
| median SNDR gain over one reference | at least 3 | 4.2 | dB | ss_1p08V_m40C | 4.2 | 4.2 | met on the schematic (stretch) |
